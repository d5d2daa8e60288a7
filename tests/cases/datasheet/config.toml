[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "reaction"
figure = "quench.reaction_ns"
max = 1.2
unit = "ns"
about = "Reaction time"

[[spec]]
name = "offset"
figure = "threshold.offset_mv"
min = -30
max = 30
unit = "mV"
about = "Threshold offset"

[[spec]]
name = "sleep"
figure = "wake.ipd_ua"
max = 5
unit = "uA"
about = "Power-down current"

[[spec]]
name = "holdoff_slow"
figure = "holdoff.holdoff_ns"
max = 6.0
unit = "ns"
about = "Hold-off"

[[spec]]
name = "function"
figure = "top.counted"
min = 8
max = 8
about = "Injections counted"

[[spec]]
name = "timeout"
figure = "holdoff.timeout_ns"
min = 2.5
unit = "ns"
stretch = true
about = "Time-out"
