# Extraction and match of the isolated sg13_hv_nmos test layout (make isolated-nmos)
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["isolated_nmos"]
layout = "build/isolated_nmos/isolated_nmos.gds"
schematic = "tests/cases/isolated_nmos/isolated_nmos.spice"

[[cell]]
name = "isolated_nmos"
ports = "d g s b iso sub"
