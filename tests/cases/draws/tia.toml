include = "tests/cases/draws/limits.toml"

[[spec]]
name = "startup"
figure = "startup.started"
min = 1
at = {temp = [0, 60], vdd = [3.0, 3.6]}

[[spec]]
name = "start_time"
figure = "startup.start_us"
max = 100
at = {temp = [0, 60], vdd = [3.0, 3.6]}
