# ---------------------------------------------------------------------------
# analog.toml    drawn core whose layout is given for the library
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["tia_core"]
layout    = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[spec]]
name   = "core_bandwidth"
figure = "ac.bw_ghz"
min    = 7
unit   = "GHz"
cell   = "tia_core"
about  = "-3 dB bandwidth with the extracted core"
