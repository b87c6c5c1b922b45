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
| tt | 5 | -22.13 | -24.95 | 2.83 | yes |
| tt | 50 | -45.56 | -40.73 | 4.82 | no |
| tt | 20 | -35.78 | -36.48 | 0.70 | yes |
| ss_cold | 5 | -15.61 | -18.20 | 2.59 | yes |
| ss_cold | 50 | -37.74 | -36.35 | 1.39 | yes |
| ss_cold | 20 | -28.99 | -29.48 | 0.49 | yes |
| ff_hot | 5 | -29.90 | -33.58 | 3.68 | no |
| ff_hot | 50 | -42.00 | -39.54 | 2.46 | yes |
| ff_hot | 20 | -37.61 | -37.35 | 0.26 | yes |
