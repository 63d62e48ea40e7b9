# Extraction and match of the whole half-bridge (make layout); the merged netlist it feeds is what
# signoff/halfbridge.toml simulates
kind = "analog"
kit = "ihp-sg13g2"

[vars]
build = "build/layout"

[library]
cells = ["halfbridge"]
layout = "$build/halfbridge.gds"
schematic = "cells/halfbridge.spice"

[[cell]]
name = "halfbridge"
ports = "in run bon out ib vfl vcn_on vcp_on vcn_off vcp_off vdda vssa vddh vssh"
