| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise current, integrated from 10 kHz to 1 MHz | no limit | 5.5115 | nA | tt temp=27 | 5.5115 | 5.5115 | measured (stretch) |
| -3 dB frequency of the current gain, 3 dB below the gain at 100 kHz | at least 0.7, at most 1.4 | 0.93809 | MHz | ss temp=-40 | 0.93809 | 1.0085 | met |
| supply current drawn from vdd, bias included | at most 50 | 39.422 | uA | ff temp=85 | 27.24 | 39.422 | met |
