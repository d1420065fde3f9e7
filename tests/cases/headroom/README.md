# Headroom bench cases

Written for tests/test_headroom.py by tests/cases/headroom/make_cases.py. `headroom.dat` holds a ring output that sits at the supply for 5 ns and then swings from 1.0 to 1.6 V at 1 GHz. `run.log` echoes a load VDSAT of 0.2 V at a 1.8 V supply, so the load margin is 1.8 - 1.3 - 0.2 = 0.3 V.
