Channel ladder impedance with all loss in a short ladder
========================================================

The first ladder fit set ``lsec`` and ``csec`` for 40 ohm and fitted the skin and dielectric branches to the loss alone. In the fit's ABCD model of one line (six sections, 60 ps) the image impedance came out at 84 ohm at 100 MHz, 54 ohm at 1 GHz and 48 ohm at 6 GHz.

The ladder holds the loss of a 300 ps trace in 60 ps, so the skin branches' internal inductance and the dielectric branches' loss are large against the section's own reactance. The skin branches also add most of the low-frequency inductance.

``python3 -m writepath.channel fit`` now fits ``lsec`` and ``csec`` together with the branches and holds the image impedance at 40 ohm from 0.5 to 12 GHz. The S-parameter deck at tt gives 38.3 to 43.6 ohm over 1 to 12 GHz and 40.0 ohm at 6 GHz.
