# athermaltune: the model's supply ripple against the transistors

Written by `make ripple-record RIPPLE_CORNERS='tt'`. Each corner's model is fitted by the model bench at 20 MHz alone (its static
supply and amplitude terms from two static runs around the corner's supply); at 5 and 50 MHz it was not
fitted. Both spurs are the worse sideband of a Blackman-Harris spectrum under 10 mV of ripple on VDD:
the transistors' from the tank (the extracted core inside the other blocks' schematics, EN high from
the operating point, the code nearest 2.4 GHz at VTUNE 0.9 V, picked by the bench at that corner) and
the model's from its output at the same code and VTUNE. We aim for agreement within 3 dB.

| corner | ripple (MHz) | transistors (dBc) | model (dBc) | difference (dB) | within 3 dB |
|---|---|---|---|---|---|
| tt | 5 | -22.13 | -24.95 | 2.83 | yes |
| tt | 50 | -45.56 | -40.73 | 4.82 | no |
| tt | 20 | -35.78 | -36.48 | 0.70 | yes |
