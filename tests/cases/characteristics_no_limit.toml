# A row with no limit, for the characteristics table tests

[[spec]]
name = "open_row"
figure = "step30.latency_ms"
