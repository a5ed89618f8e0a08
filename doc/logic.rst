Logic
=====

The logic is not built yet. It runs on a 16-bit word at 750 MHz (``clk_core``) for one byte of eight DQ lanes and one DQS, and holds the FIFO and 16:8 stage, PRBS7 generation and checking, ZQ calibration, write training with retracking, and the registers. The rules below bind its design, because the blocks and the lane cannot hold them alone. Each one stands in signoff/pending under the key given until a logic case covers it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Reason
     - Key
   * - Retracking asks for the lane with a request and starts probing only on a grant, while the controller withholds writes. It then restores the centre code, lets it settle and releases the lane.
     - Each DQ has one interpolator, so probing an eye edge sends that lane's own bits at a failing phase.
     - ``logic-retrack-grant``
   * - Training uses a pattern whose beat is fixed to the word and common to every lane of the byte, and accepts only the eye on that beat.
     - 256 codes span 4 UI, so a sweep passes four eyes, and a checker that accepts any delay lets two skewed lanes train one beat apart.
     - ``logic-byte-beat``
   * - Both dividers (``clock_divider`` and the divide-by-four of clk_i in ``pi_quadrant``) are reset while the ring is stopped, the divide-by-four is aligned to ``clk_core``, and every lane is released on the same reference edge.
     - A divider that wakes in the other state sends its words 4 UI away from its neighbours', and training cannot remove it.
     - ``byte-divider-release``
   * - Every code change is a walk of small settled steps (at most a few codes), and the net turn is tracked so that training returns to the turn it measured.
     - The injection-locked ring takes a large jump the short way round and slips a whole turn. A jump of more than a quarter period can also relock the ring half a period off (doc/failures/pi_ring-half-period-relock.rst).
     - ``logic-code-walk``
   * - The quadrant bits of each interpolator code leave the logic Gray-coded (00, 01, 11, 10 for quadrants 0 to 3), from one register.
     - ``pi_quadrant`` samples ``quad0`` and ``quad1`` on the ring's ``ph0``, which is not in step with the logic, so only a code in which one bit changes at a boundary is sampled without a stray quadrant.
     - ``bench-logic``
   * - Idle stops both FIFO pointers and restarts them in their reset relation once the ring has locked again.
     - With only the read clock stopped, an odd number of core cycles leaves the pointers one entry apart and the words 16 UI late.
     - ``logic-idle-fifo``
   * - A start-up mode blocks the injection pulses, counts ``clk_div2`` against ``clk_core`` in each band and keeps the band nearest 3 GHz. The benches use the band that it selects.
     - No other mode lets the ring run free, and a wrong band can lie outside the lock range.
     - ``logic-band-search``
