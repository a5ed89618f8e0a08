Channel far-end crosstalk too low
=================================

The first coupled ladder had an inductive coupling factor of 0.12 and a mutual capacitance of 0.06 of the section capacitance. The S-parameter deck of ``python3 -m writepath.channel figures`` at tt gave -39 dB of far-end crosstalk at 6 GHz from each aggressor, against the -30 dB target.

The coupling acts only on the section inductance ``lsec`` and capacitance ``csec``. Near 6 GHz the skin branches carry about a third of the series inductance and the dielectric branches add to the shunt capacitance, so the effective difference between inductive and capacitive coupling was less than half the value set.

The mutual capacitance was lowered to 0.04 of ``csec`` and the inductive coupling raised to 0.145. The same deck at tt now gives -30.3 dB from each aggressor, with -30.9 dB of near-end crosstalk.
