# athermaltune: the model's supply ripple against the transistors

Written by `make ripple-record RIPPLE_CORNERS='tt ss_cold ff_hot'`.

Each corner's model is fitted by the model bench at 20 MHz alone (its static supply and amplitude terms
from two static runs around the corner's supply); at 5 and 50 MHz it was not fitted. Both spurs are the
worse sideband of a Blackman-Harris spectrum under 10 mV of ripple on VDD: the transistors' from the
tank (the extracted core inside the other blocks' schematics, EN high from the operating point, the code
nearest 2.4 GHz at VTUNE 0.9 V, picked by the bench at that corner) and the model's from its output at
the same code and VTUNE. We aim for agreement within 3 dB.

| corner | ripple (MHz) | transistors (dBc) | model (dBc) | difference (dB) | within 3 dB |
|---|---|---|---|---|---|
| tt | 5 | -24.70 | -25.50 | 0.79 | yes |
| tt | 50 | -46.14 | -45.87 | 0.27 | yes |
| tt | 20 | -38.78 | -38.97 | 0.20 | yes |
| ss_cold | 5 | -18.51 | -18.83 | 0.32 | yes |
| ss_cold | 50 | -39.84 | -40.75 | 0.91 | yes |
| ss_cold | 20 | -32.42 | -32.51 | 0.09 | yes |
| ff_hot | 5 | -33.73 | -34.83 | 1.09 | yes |
| ff_hot | 50 | -43.09 | -43.11 | 0.02 | yes |
| ff_hot | 20 | -39.79 | -40.13 | 0.34 | yes |
