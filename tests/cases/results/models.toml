# ---------------------------------------------------------------------------
# models.toml    schematic rows, a row without a limit and a flow row
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[library]
cells     = ["tia_core", "followers"]
schematic = "cells/{cell}.spice"

[[spec]]
name   = "transimpedance"
figure = "ac.zt_dbohm"
min    = 60
unit   = "dBOhm"
about  = "differential transimpedance"

[[spec]]
name    = "offset_untrimmed"
figure  = "trim.offset_before_mv"
unit    = "mV"
samples = 10
stretch = true
about   = "dark output offset before trim"

[[spec]]
name    = "logic_setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["typ"]
reason  = "the flow script times the routed controller at both Liberty corners"
about   = "worst setup slack"
