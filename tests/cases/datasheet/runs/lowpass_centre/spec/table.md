| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB frequency of the extracted netlist with wire resistance at tt and 27 C, within 0.5 % of 0.990 MHz | at least 0.98505, at most 0.99495 | 0.98946 | MHz | tt | 0.98946 | 0.98946 | met |
| -3 dB frequency with wire resistance at the crossing that binds the window, the specification's f3db limits | at least 0.7, at most 1.4 | 0.72646 | MHz | ss_passives_high | 0.72646 | 0.72646 | met |
