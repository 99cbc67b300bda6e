# Rows of a small configuration for the datasheet table tests
kind = "models"

[[corner]]
name = "tt"
params = {vref = 0.3}

[[spec]]
name = "freq_typical"
about = "Frequency before trim"
figure = "osc.freq_mhz"
unit = "MHz"
min = 9.5
max = 10.5

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "trim.model_error_pct"
unit = "%"
max = 1.0

[[spec]]
name = "freq_drift"
about = "Largest deviation over supply and temperature"
figure = "drift.deviation_pct"
unit = "%"
max = 4.0

[[spec]]
name = "sequencer_leakage"
about = "Sequencer leakage"
figure = "flow.leakage_nw"
unit = "nW"
stretch = true
