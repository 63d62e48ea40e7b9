# Extraction and match of the half-bridge output stack (make layout)
kind = "analog"
kit = "ihp-sg13g2"

[vars]
build = "build/layout"

[library]
cells = ["stack"]
layout = "$build/halfbridge.gds"
schematic = "tests/cases/stack/stack.spice"

[[cell]]
name = "stack"
ports = "out x y vcn vcp ng pg vddh vssh iso"
