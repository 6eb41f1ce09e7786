# ---------------------------------------------------------------------------
# records.toml    configuration of the recorded-run tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[bench]]
name = "comparator_noise"
deck = "tests/cases/records/printing.sp"

[[bench]]
name    = "flow"
command = "bash benches/flow.sh"
