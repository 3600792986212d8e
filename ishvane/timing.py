PERIOD = 62.5e-9
RESET_CLOCKS = 16
SINE_CLOCKS = 320
DECIMATION = 32

# reference step, differential
VR = 0.6

# phase edges within one period, seconds
PHASE_START = {"p1": 0.0, "p2": 15.8e-9, "p3": 31.5e-9, "p4": 46.5e-9}
PHASE_END = {"p1": 12.0e-9, "p2": 30.5e-9, "p3": 44.5e-9, "p4": 61.5e-9}
SAMPLE_INSTANT = 11.7e-9
CODE_READ_INSTANT = 62.0e-9

# comparator strobes and the instants when each decision is read
STROBE = {"s1": 12.3e-9, "s2": 30.8e-9}
DECISION_READ = {"t1": 20.0e-9, "t2": 50.0e-9}
