include = "tests/cases/datasheet_rows.limits.toml"

[[spec]]
name   = "tap_edge"
figure = "delay_cell.tap_rise_ps"
max    = 30
unit   = "ps"
about  = "Tap rise time"
