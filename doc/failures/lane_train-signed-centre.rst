Window length and centre computed unsigned
==========================================

What was seen
-------------

With the probe timer fixed, the first lane's sweep (logic bench, skew case, stand-in description at
tt) passed at positions 116 to 152 and the training then failed at once, as if the sweep had found no
window.

Cause
-----

The run length and the centre were formed from sign-extended concatenations such as
``{first[11], first}``, which SystemVerilog treats as unsigned. The first run length was compared with
the start value -1 as an unsigned number, so no run was ever longer, and the centre's ``>>>`` shift
was a logical one, which puts a window at negative positions half the position range away.

Fix
---

Every such concatenation is wrapped in ``$signed`` before the sum, the comparison and the shift, in
``lane_train`` and in the step limit of ``code_walk``. The ``wrap`` case keeps a window across code 0,
whose lower edge is a negative position.
