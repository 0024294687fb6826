| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, 100 MHz to 10 MHz, 1.6 uA, typical alone | at least 4000 |  | Ohm |  |  |  | not measured |
| Conversion gain at fRF 100 MHz, fLO 90 MHz, 1.6 uA input, every corner | at least 4000 |  | Ohm |  |  |  | not measured |
