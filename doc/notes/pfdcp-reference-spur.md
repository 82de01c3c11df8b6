# pfdcp: spur figure that moved with its window

## What failed

The first reference-spur run drove the pfdcp and the loop filter with the modulator's own words at 27.12 MHz: fb edges on the VCO clock where the words put them, and the DAC word after each. It took the 2 MHz component of the tune voltage over the periods after settling. Over six periods at typical it gave 1053 uV of ripple and -55.7 dBc at the LO; over four periods, one cycle earlier, 246 uV and -68.3 dBc. The component of single periods ranged from 1.1 to 6.5 mV.

## Cause

Every cycle carries a pump pulse of the modulator's error (up to 2 VCO periods, 37 ns) and the DAC's cancelling charge one VCO period later, and leaves the quantization residue of up to a sixteenth of a period on the pump node. Both change from cycle to cycle. A pulse and its cancelling charge form a doublet whose 2 MHz component grows with the square of the error, so it has the same sign in every cycle, and that mean is the spur. The rest is noise, and over a few periods it is as large as the mean.

## Fix

The spur run now uses a periodic stand-in for the modulator. The fb edges fall every 27 VCO periods, and the ref edges are placed so that fb lags by +e and -e VCO periods in turn, where e is the rms of the modulator's error at the channel (0.712 periods, from the model over 16384 cycles), with the DAC word round(16 e) = 11 of the same sign after each fb edge. The ripple then repeats every two cycles, and its 2 MHz component over one such pair after three cycles of settling is that of a cycle of mean-square error. A steady integer word with no pump pulse beyond the reset would miss the doublet and is not the worst case.

At fast the retimer comes out of the operating point with fb high, which sets dn at once. In the first version of the run its first ref edge came 13 ns ahead of fb, so the stray dn was cleared and the real fb edge then held dn on for a whole cycle, which dragged the pump node to 0.1 V and left the filter recovering through the Fourier window. The first cycle of the run now carries no error, so its fb edge falls inside the reset that clears the stray pulse, and the bench fails when the tune voltage drifts by more than 20 mV over the Fourier window.

The narrow-band FM sideband at the VCO is Kvco V / (2 f_ref), with Kvco measured in the same bench run on the band that calibration picks (`sim/calibrate.py`), and the divide-by-two takes 6 dB off at the LO.

| Corner | ripple at 2 MHz | Kvco (band) | pump code | ref_spur_dbc at the LO |
|---|---|---|---|---|
| typical | 665 uV | 12.49 MHz/V (coarse 1, band 20) | 27 | -59.7 |
| slow | 696 uV | 9.22 MHz/V (coarse 1, band 29) | 36 | -61.9 |
| fast | 529 uV | 17.51 MHz/V (coarse 0, band 31) | 19 | -58.7 |

These are schematic figures (`signoff sim signoff/needlo.toml pfdcp` at each corner). The same run with the spur deck again at a quarter of its largest step (0.5 ns, bench `pfdcp_quarter`) gave 663.9 uV at typical, 0.24% from the 2 ns run; it was not run at slow or fast. The specification asks for the spur from the extracted detector and pump, which is not drawn yet.
