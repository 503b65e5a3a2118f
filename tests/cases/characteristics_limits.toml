# Limits for the characteristics table tests

[[spec]]
name = "latency_30pct"
figure = "step30.latency_ms"
max = 5

[[spec]]
name = "core_offset"
figure = "core_dc.offset_pct"
max = 3

[[spec]]
name = "pr_stability"
figure = "pr_loop.phase_margin_deg"
min = 45

[[spec]]
name = "pr_bandwidth"
figure = "pr_loop.bandwidth_hz"
min = 2000
max = 1e6

[[spec]]
name = "requests"
figure = "events10m.events_per_spike"
min = 1
max = 1
