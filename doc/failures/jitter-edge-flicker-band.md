# Edge flicker counted in band

The jitter estimate turns the held noise current of every edge stage into timing. Until now each stage gave one rms figure an edge, integrated from 10 kHz up through the window's sinc, and the model spread that variance evenly from 0 to 62.5 MHz as white timing noise at the reference rate.

## Cause

The held currents are flicker noise up to about 100 MHz. At slow the retimer's `cv_out` carries 118 pA/rtHz at 10 kHz against a floor of 2.4 pA/rtHz, and the DTC and PFD stages look alike. Flicker changes little from one edge to the next, so its timing density in band is the current density times the window squared over the slewing current squared, and the loop passes it through L/(1+L) almost whole below 2 MHz. Spread evenly over 62.5 MHz, it lost most of its share in band, so the old figure erred low and not high as it was taken to.

## Fix

Each stage now gives a timing density. For a held node it is the current density through the window's sinc squared, over the slewing current squared. For a CML pair it is the differential voltage density over the squared slew rate (see "CML stages held balanced at their crossing"). Below half the edge rate the density is kept as it is, and everything above is folded evenly into that band. White noise gives nearly the same figure as before, and flicker counts in full in band. `dpc_noise edges` writes the sum of a source's stages as `NAME_edge_psd` (reference rate, through L/(1+L)) or `NAME_output_psd` (output rate, added at the output), and still prints the rms figure an edge.

| Source, same stages | Spread as white (fs) | Density in band (fs) |
| --- | --- | --- |
| DTC ramp and sharpener | 150 | 209 |
| PFD input and flip-flop stages, both inputs | 126 | 187 |
| retimer converter and fb driver | 332 | 564 |

The left column is the CI run of 23 December (commit da9112f), the right one the model bench at slow through `signoff sim` on 23 December with the same stages, both model estimates with the PFD, pump, amplifier, bias and filter extracted. These three alone raise `jitter_ps` at slow from 0.523 ps to about 0.72 ps.
