# netgen LVS of a routed block. Env: ETV_LAYOUT (Magic's extraction), ETV_CDL (the cells' CDL),
# ETV_VERILOG (the routed Verilog, read over the CDL into the same circuit list), ETV_CELL,
# ETV_SETUP, ETV_OUT
set layout [readnet spice $env(ETV_LAYOUT)]
set schem [readnet spice $env(ETV_CDL)]
readnet verilog $env(ETV_VERILOG) $schem
lvs "$layout $env(ETV_CELL)" "$schem $env(ETV_CELL)" $env(ETV_SETUP) $env(ETV_OUT)
