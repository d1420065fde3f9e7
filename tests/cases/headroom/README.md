# Headroom bench cases

Written for tests/test_headroom.py by tests/cases/headroom/make_cases.py. `headroom.dat` holds 30 ns of the bench's vectors. Before 10 ns every level is another one, so a read-out over the wrong window is caught. From 10 ns on the ring output swings from 0.9 to 1.5 V at 1 GHz, and vring ripples by 20 mV about 1.5 V with its peaks at the output's mid-swing crossings. The margins are then 40 mV for the feed, 80 mV for the NMOS mirror, 200 mV for the degenerated NMOS and 1.52 - 1.2 - 0.2 = 120 mV for the load.
