# Tran window

The tran bench holds each level of its input pulse for 0.5 us. The slowest edge of the whole signoff run of commit 6bb3ef6 (16:24 UTC on 2026-12-24, extracted netlist, 4.1 us window) settled in 190.8 ns, at sf_m40_rchigh with C0 = 2 pF, and the most ringing one was at ss_85_rclow with C0 = 20 pF (11.18% overshoot). `tran_window.py` reran the decks of both from that run at 17:03 UTC on the same day, with each level held for 8 us, and compared OUT at the end of the 0.5 us window with OUT 8 us after the edge:

    tran_window.py RUN sf_m40_rchigh_c0_2p SCRATCH
    tran_window.py RUN ss_85_rclow_c0_20p SCRATCH

| Corner | Edge | OUT less OUT 8 us after the edge, 150 ns after the edge (uV) | the same, 500 ns after the edge (uV) | Step (mV) |
|---|---|---|---|---|
| sf_m40_rchigh, C0 = 2 pF | rise | -1788.0 | 0.000 | 444.77 |
| sf_m40_rchigh, C0 = 2 pF | fall | 1983.4 | 0.000 | 444.77 |
| ss_85_rclow, C0 = 20 pF | rise | 376.3 | 0.000 | 328.74 |
| ss_85_rclow, C0 = 20 pF | fall | -375.3 | 0.000 | 328.74 |

At the end of the window OUT agrees with its level 8 us later to the last printed digit (1 nV), far inside 0.01% of the step (44 uV and 33 uV), so the settled levels that the bench averages over the last 100 ns of each window are those of the long run. The 150 ns column shows that the probe follows OUT while it still moves. The 0.5 us window leaves 0.3 us after the slowest edge of that run, and a loop that never enters the 0.1% band prints 500 ns, which is above the 300 ns limit.
