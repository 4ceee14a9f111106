| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency of the current gain, 3 dB below the gain at 100 kHz | at least 0.7, at most 1.4 | 0.72978 | MHz | ss_passives_high temp=-40 | 0.72978 | 1.3438 | met |
| supply current drawn from vdd, bias included | at most 50 | 46.745 | uA | ff_passives_low temp=85 | 23.658 | 46.745 | met |
