| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency of the current gain, 3 dB below the gain at 100 kHz | at least 0.7, at most 1.4 | 0.93809 | MHz | ss temp=-40 | 0.93809 | 1.0085 | met |
| supply current drawn from vdd, bias included | at most 50 | 39.422 | uA | ff temp=85 | 27.24 | 39.422 | met |
| in-band input intercept current per tone, two tones at 300 kHz and 400 kHz | no limit | 10.139 | uA | tt temp=-40 | 9.8851 | 14.525 | measured (stretch) |
| input-referred noise current, integrated from 10 kHz to 1 MHz | no limit | 4.8946 | nA | tt temp=-40 | 4.8341 | 6.0116 | measured (stretch) |
| bounding box of the whole block, guard rings included | at most 50000 | 76584 | um2 | the bounding box of lowpass | 76584 | 76584 | missed (stretch) |
