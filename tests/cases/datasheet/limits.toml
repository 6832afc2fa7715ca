# test input for sliq.datasheet: the specification's part
kind = "models"
kit = "asap7"

[[spec]]
name = "ring_high"
figure = "ring.f_high_ghz"
min = 3.25
unit = "GHz"
about = "Ring frequency, fastest band at the high end of the control window"

[[spec]]
name = "duty_cycle"
figure = "trim.duty_pct"
min = 48
max = 52
unit = "%"
about = "Doubled-output duty cycle after trim, every mismatch seed"

[[spec]]
name = "jitter_stretch"
figure = "jitter.rms_ps"
max = 4
unit = "ps"
stretch = true
corners = ["typical"]
about = "Integrated jitter, stretch goal"

[[spec]]
name = "logic_bench"
figure = "logic.failed_cases"
max = 0
corners = ["typical"]
about = "Failed checks of the self-checking logic bench closed around the model"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ps"
min = 0
unit = "ps"
about = "Worst setup slack, routed logic, slow and fast corners, 5% derate"
