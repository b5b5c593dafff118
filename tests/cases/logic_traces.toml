# Digital traces of the gain control for tests/test_logic_check.py, in ns. The clock
# rises at 5.1 ns and every 20 ns after, and sel follows its clock edge by 0.25 ns.
# Each case edits the base trace: its sel entries replace or join the base ones,
# drop removes base sel entries, and gain or reset replace the base lists.

[base]
edges = 46
reset = [[0, 0], [32, 1], [393, 0], [433, 1]]
gain = [[0, 0], [93, 1], [253, 3], [613, 0], [760, 2], [770, 0]]
sel = [
    [0, "000"], [0.25, "001"],
    [165.35, "011"], [185.35, "010"],
    [325.35, "110"], [345.35, "100"],
    [393.26, "001"],
    [545.35, "101"], [565.35, "100"],
    [685.35, "101"], [705.35, "001"],
]

[[case]]
name = "clean"
failures = 0
resets = 2

[[case]]
name = "three separate violations"
failures = 3
sel = [[165.35, "010"], [290, "000"], [291, "010"], [325.35, "111"]]

[[case]]
name = "missing overlap"
failures = 1
rule = "tap changed without overlap"
sel = [[165.35, "010"]]

[[case]]
name = "two overlap cycles"
failures = 1
rule = "two taps for more than one cycle"
drop = [185.35]
sel = [[205.35, "010"]]

[[case]]
name = "no tap"
failures = 1
rule = "no tap"
sel = [[290, "000"], [291, "010"]]

[[case]]
name = "three taps"
failures = 1
rule = "three taps"
sel = [[325.35, "111"]]

[[case]]
name = "unknown sel"
failures = 1
rule = "unknown sel"
sel = [[290, "0x0"], [291, "010"]]

[[case]]
name = "accepted glitch"
failures = 2
rule = "wrong tap"
sel = [[805.35, "101"], [845.35, "001"]]

[[case]]
name = "code 11 taken as 6 dB"
failures = 11
rule = "wrong tap"
drop = [325.35, 345.35, 545.35, 565.35, 685.35]
sel = [[545.35, "011"], [565.35, "010"], [685.35, "011"]]

[[case]]
name = "no reset to 0 dB"
failures = 10
rule = "no reset to 0 dB"
drop = [393.26, 545.35, 565.35]

[[case]]
name = "skew straddling an edge filtered"
failures = 0
gain = [[0, 0], [93, 1], [253, 3], [603, 1], [607, 0], [760, 2], [770, 0]]

[[case]]
name = "skew straddling an edge taken"
failures = 3
rule = "wrong tap"
gain = [[0, 0], [93, 1], [253, 3], [603, 1], [607, 0], [760, 2], [770, 0]]
drop = [685.35, 705.35]
sel = [[645.35, "110"], [665.35, "011"], [685.35, "001"]]
