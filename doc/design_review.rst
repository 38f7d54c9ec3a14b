Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case worked through the plan by reading and arithmetic, with nothing simulated. The table keeps the case, its severity, the fix, and the test or run that covers it now. Where the covering part is not built yet, the entry names its key on the open list (``signoff/pending``).

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - 2.0 GHz from reset at code 0. ``dn`` pulses of about 300 ps pull ``vctl`` near 0.1 V, where the plain cell's gain is near 4.8 ps/mV, so the sampled loop diverges and can pass two periods.
     - blocks lock time and range
     - The bias clamps the starving current outside the window, so the delay gain never exceeds its in-window maximum. The model's cell current is fitted from 0 V to the supply.
     - ``line_bias`` clamps (characterised in the ``line_char`` block bench at tt). Model lock from reset at 2.0 GHz and the line bench's gain outside the window are open: ``model``, ``titratedtaps:spec:range``.
   * - DR2
     - With 2 to 5 pump units a band needing 2.56 units lands at f_ref/BW of 82 or 19.3, and the small-G formula misplaces the centre.
     - blocks bandwidth
     - Centre on the exact sampled-loop relation (G = 0.145) with 7 + ``icp`` units, steps of at most 1.15 times.
     - The pump has 7 + ``icp`` units (``pump_match`` bench). Bandwidth for every band is open: ``titratedtaps:spec:bandwidth``.
   * - DR3
     - The wrap-around spacing absorbs 0.8 of the static phase error and ``ph0``'s extra load, about 7 ps against 6 ps.
     - blocks spacing
     - Every phase carries its 10 fF, one PFD-sized and one sampler-sized input. Static phase error at typical at most 1.6 ps. The mismatch search aims at T plus or minus 1.6 ps.
     - Equal loads are built into ``dll_analog``. ``phase_error`` is measured by the ``loop`` bench. The spacing row is open: ``titratedtaps:spec:spacing``.
   * - DR4
     - At 0.665 V a pump source at a window edge has 166 mV, and up and down currents part by 20 to 30%, giving 4 to 6 ps over the reset overlap.
     - blocks phase error
     - Replica pump and error amplifier. Reset overlap at most 15 ps at the slow corner, and t_rst times the current mismatch over Icp at most 1 ps at both edges.
     - ``pump_match`` block bench at every corner at 25% and 75% of the supply (current match, charge at zero phase error, gain near zero error), and the ``loop`` bench locked near 30% and near 70% at tt. Lock at ss and ff is open: ``titratedtaps:spec:lock``.
   * - DR5
     - Leakage of Icp/200 gives 1.25 ps of static phase error at 4 GHz.
     - degrades phase error margin
     - Net leakage at the slow corner, preset switch included, below Icp/500.
     - ``pump_leakage`` block bench (the limit binds at ss).
   * - DR6
     - At 4 GHz ``ph3`` falls 25 ps after the sampling edge, inside the kit flip-flop's hold window at the slow corner.
     - blocks lock at ss
     - Lock is judged on ``q1``, ``q2`` and ``q4`` (``00x1``). The sampler has one local clock buffer.
     - ``tap_sampler`` block bench at every corner with 47% and 53% duty and 6 ps tap offsets. The lock flag of the logic is open: ``dll_control``.
   * - DR7
     - A 5.5 GHz reference at the slow corner pairs the wrong edges and the taps read ``0101``, which ends nothing.
     - degrades failure handling
     - ``01x1`` restarts at once, and a lock watchdog restarts once, then sets calibration failed.
     - Open: ``dll_control``.
   * - DR8
     - A stopped reference freezes the logic with ``locked`` asserted and the status unreadable.
     - degrades loss-of-lock detection
     - Registers and a reference watchdog on ``clk_bus``.
     - Open: ``dll_control``.
   * - DR9
     - A start-up gate on the PFD's reference input makes an edge when it opens, ``up`` sets and the loop runs to minimum delay.
     - blocks range and lock time at 2 GHz
     - The ``up`` flip-flop is held in reset until the first ``ph5`` edge, and its clock is never gated.
     - ``pfd_release`` block bench at every corner. Model lock from reset at 2.0 GHz is open: ``model``.
   * - DR10
     - The planned runs exceed the CI aim, and 60 cycles can't show the logic's lock flag.
     - blocks the lock rows as planned
     - The ``loop`` bench judges lock from the waveform, and the ripple run starts in lock.
     - The ``loop`` bench, and the CI wall time recorded in the README.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A cold start at 2 GHz drives ``vctl`` to 0 V, where the replica balances with no down current, so the error amplifier cuts the up source to zero and later ``up`` pulses deliver nothing.
     - blocks calibration
     - The pump keeps a minimum up current near nominal whenever ``vctl`` is below the window.
     - ``up_at_zero`` row of the ``pump_match`` block bench at every corner. A transistor loop started at 0 V with the line longer than one period is open: ``recovery``.
   * - R2-2
     - A coherent 100 MHz bus clock samples a 200 MHz toggle at the same level every time, so a healthy 3.2 GHz reference reads as lost.
     - blocks lock
     - A request and acknowledge handshake replaces the toggle.
     - Rule in the ``dll_control`` description. Open: ``dll_control``.
   * - R2-3
     - The search judges ``vctl`` 8 reference cycles after a code step, before a right band has climbed past 25%, and skips it.
     - blocks lock time
     - Wait 6 logic cycles a step, and step down when ``vctl`` stays above 75%.
     - Rule in the ``dll_control`` description. Open: ``dll_control``, ``model``.
   * - R2-4
     - ``vctl`` at a rail no longer corrects phase, but the pattern stays ``00x1`` from 0.63 T to 1.25 T, so ``locked`` stays set with 25 ps of error.
     - degrades lock detection
     - While locked, a ``vctl`` outside the window for a set time with no code step available declares loss of lock.
     - Rule in the ``dll_control`` description. Open: ``dll_control``.
