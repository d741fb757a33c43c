# netgen LVS. Env: ETV_LAYOUT (extracted SPICE), ETV_SCHEM (SPICE/CDL), ETV_CELL, ETV_SETUP, ETV_OUT
set layout [readnet spice $env(ETV_LAYOUT)]
set schem [readnet spice $env(ETV_SCHEM)]
lvs "$layout $env(ETV_CELL)" "$schem $env(ETV_CELL)" $env(ETV_SETUP) $env(ETV_OUT)
