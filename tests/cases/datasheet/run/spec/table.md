| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling to 0.1% after a 20 uA step, each edge, C0 = 10 and 20 pF | at most 300 | 276.31 | ns | ss_85 c0=20p | 138.16 | 276.31 | met |
| Transimpedance at 100 kHz | at least 15, at most 25 | 19 | kOhm | ff_85 | 19 | 20 | met |
| PSRR at 1 MHz | at least 30 | 36.794 | dB | ss_85 | 36.794 | 41.1 | met (stretch) |
| -3 dB bandwidth | at least 5 | 6.9843 | MHz | ff_85 | 6.9843 | 7.9577 | met |
