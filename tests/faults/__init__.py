"""Deliberate test faults: damaged copies of the library's drawings, views and block, each made by a test and caught by the check named beside it."""
