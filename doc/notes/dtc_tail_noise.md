# DTC tail noise is set by the bias reference

The tail current of the DTC is the bias block's i_dtc (about 17 uA at tt from the resistor reference) mirrored 25.5 times by a 2-fin, minimum-length diode (Mmirror) into Mstarve. Its noise density is flat at about 8e-11 A/rtHz from 1 MHz to 3 GHz, near seven times the shot noise of the 442 uA tail, with flicker noise below 1 MHz. Integrated over the ramp, this gives 0.85 ps rms at code 0 and 2.80 ps at code 255 (ramps of 72.3 and 491.9 ps). With a noiseless 17.35 uA source in place of i_dtc, the same deck gives 1.19 ps at code 255. The reference chain in the bias block (Rref, its mirrors and Mdtcout), multiplied by the mirror gain, is therefore about 2.5 ps of the total, and the mirror and tail devices of the DTC are the rest.

The figure is not under 1 ps yet, and the DTC netlist is unchanged in this respect. With the ramp capacitor raised to 80 fF (see the note on the fitted INL), the delays the deck is given grow to 108.2 and 527.7 ps, and the figures to 1.14 and 2.91 ps. Lengthening Mmirror and Mstarve can only take the 1.19 ps part down, so the fix needs a larger i_dtc with long devices in its reference and a mirror gain near 5, which is a change to the bias block. A low-pass filter on the Mstarve gate is not a way out. Cutting the reference's share of the spectrum with a single pole at 160 MHz or 50 MHz leaves 1.69 ps or 1.38 ps at code 255 (computed from the two spectra), and the loop bench compares its first edges about 12 ns after a cold start, when a 50 MHz filter would still be settling.

The jitter is computed as the rms of the noise current integrated over one ramp and divided by the tail current, that is the density weighted by |sin(pi f T) / (pi f)|^2 from 10 kHz to 100 GHz. The ramp length T is taken as the whole delay at the code, so both figures are upper bounds.

Runs: `signoff sim signoff/mayvane.toml dtc_noise --corner tt` with the 40 fF and the 80 fF ramp capacitor (build/h/noise_tt, build/h/noise_tt_base80), and the same deck at 27 C with the DTC as it was before the register change, alone and with a noiseless reference in place of i_dtc (scratch, schematic). The register does not bear on this deck.

## Switched-capacitor reference

The tail is now mirrored five times from a stacked diode (two gates of 64 fins) whose current the switched-capacitor reference sets, with 1.5 pF on the diode node, and i_dtc is a small part of that current (note: DTC tail current from a switched-capacitor reference). The noise deck holds the reference at its settled point with ref low, where the share and the sink are on, with a resistor of 1/(2 Cshare f_ref) from vdd for the capacitor's mean current and its sampled noise, and a 0 V source across the integrator's hold gate. The tail node is held at 0.14 V, where it sits as the ramp crosses the trip point at tt. The deck gives a tail current of 536 uA and 0.24 ps rms at code 0 and 0.70 ps at code 255 (ramps of 141.7 and 539.5 ps, the tt delays with the 120 fF ramp capacitor, so both figures are upper bounds as before). With the 80 fF delays (108.3 and 507.8 ps) it gave 0.19 and 0.66 ps. The resistor and the bridged hold gate make this a continuous-time model of a sampled loop, so the figure is an estimate.

Runs: `signoff sim signoff/mayvane.toml dtc_noise --corner tt` (noise_a3_tt and noise_a2_tt, schematic).
