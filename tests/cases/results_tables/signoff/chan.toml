# small channel configuration for the results_tables tests
include = "signoff/chan.limits.toml"

[library]
cells = ["chan_amp"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "amp"
deck = "benches/amp.sp"

[[bench]]
name = "probe"
deck = "benches/probe.sp"

[[spec]]
name = "probe_current"
figure = "probe.current_ua"
max = 20
unit = "uA"
corners = ["tt"]
reason = "the probe is biased at tt alone"
