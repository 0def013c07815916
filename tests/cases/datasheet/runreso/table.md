| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| test-mode \|mean - fraction\|, worst of three fractions | at most 2 | 1.5625 | %FS | ff_cold | 0 | 1.5625 | met on the schematic |
| SNDR of the typical record | at least 54 |  | dB |  |  |  | not measured |
| sigma of the upper threshold's offset | at most 12 | 4.94 | mV | tt, sigma of 30 samples | 4.94 | 4.94 | met on the schematic |
| peak SNDR in 1 MHz; model | at least 58 | 58.9 | dB | ss_hot | 58.9 | 60.5 | met |
| OTA1 differential loop phase margin | at least 60 | 69.108 | deg | ff_cold | 69.108 | 72.552 | met on the schematic |
| settling to 0.1% \| worse of two cases | at most 8 | 8.7 | ns | ss_hot | 6.13 | 8.7 | missed on the schematic |
| int1_settle_stretch | at most 6 | 8.7 | ns | ss_hot | 6.13 | 8.7 | missed on the schematic (stretch) |
