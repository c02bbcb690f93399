# Configuration of the table generator's tests.
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "peak_reads"
figure = "peak.errors"
max = 0
unit = "answers"
