DQS start code taken only at release
====================================

What was seen
-------------

The ``wrap`` case (logic bench, stand-in description at tt) wrote DQS start code 255 after band
search and trained. Lane 0's window was found at 115 to 155, the window of DQS code 128, and not
across codes 255 to 0.

Cause
-----

The DQS interpolator took its start code only as the home position while ``pi_rst`` was high, so a
start code written after the release did nothing until the next reset.

Fix
---

Every training first walks the DQS code to the start code in steps of at most 4 codes, and then trains
the lanes. A second training therefore starts from the same place as the first.
