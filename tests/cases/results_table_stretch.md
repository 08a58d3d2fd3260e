| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output offset vout - vin at DC, 3 sigma about the mean, with mismatch | at most 10 | 13.063 | mV | tt, 3sigma of 10 samples | -12.268 | 13.063 | missed on the schematic (stretch) |
| OTA DC gain, gm times output resistance, code 8 | at least 52 | 47.4 | dB | ss_hot | 47.4 | 50.4 | missed on the schematic (stretch) |
