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
     - The ``line`` bench's row ``line_gain_outside`` (local gain in 5% steps below and above the window) at every corner, and the ``search`` bench's lock from reset at 2.0 GHz at every corner, which climbs through the bands from ``vctl`` at the supply.
   * - DR2
     - With 2 to 5 pump units a band needing 2.56 units lands at f_ref/BW of 82 or 19.3, and the small-G formula misplaces the centre.
     - blocks bandwidth
     - Centre on the exact sampled-loop relation with 4 + ``icp`` units into 120 fF. The plan's 7 + ``icp`` units span 3.1 times, and the long bands need 4.75.
     - The pump has 4 + ``icp`` units into 120 fF (``pump_match`` bench). The ``model`` bench measures f_ref/BW from the model's own step response for every band at both ends of the references it serves, at every corner (row ``bandwidth``).
   * - DR3
     - The wrap-around spacing absorbs 0.8 of the static phase error and ``ph0``'s extra load, about 7 ps against 6 ps.
     - blocks spacing
     - Every phase carries its 10 fF, one PFD-sized and one sampler-sized input. Static phase error at typical at most 1.6 ps. The mismatch search aims at T plus or minus 1.6 ps.
     - Equal loads are built into ``dll_analog``. ``phase_error`` is measured by the ``loop`` bench. The spacing row is open: ``titratedtaps:spec:spacing``.
   * - DR4
     - At 0.665 V a pump source at a window edge has 166 mV, and up and down currents part by 20 to 30%, giving 4 to 6 ps over the reset overlap.
     - blocks phase error
     - Replica pump and error amplifier. Reset overlap at most 15 ps at the slow corner, and t_rst times the current mismatch over Icp at most 1 ps at both edges.
     - ``pump_match`` block bench at every corner at 25% and 75% of the supply (current match, charge at zero phase error, gain near zero error), and the ``loop`` bench's two runs at every corner, which lock at 29.8 to 39.6% and 55.4 to 63.1% of the supply at every corner.
   * - DR5
     - Leakage of Icp/200 gives 1.25 ps of static phase error at 4 GHz.
     - degrades phase error margin
     - Net leakage at the slow corner, preset switch included, below Icp/500.
     - ``pump_leakage`` block bench (the limit binds at ss).
   * - DR6
     - At 4 GHz ``ph3`` falls 25 ps after the sampling edge, inside the kit flip-flop's hold window at the slow corner.
     - blocks lock at ss
     - Lock is judged on ``q1``, ``q2`` and ``q4`` (``00x1``). The sampler has one local clock buffer.
     - ``tap_sampler`` block bench at every corner with 47% and 53% duty and 6 ps tap offsets. ``dll_sequencer`` judges lock on ``q1``, ``q2`` and ``q4`` alone, and the model's sampler has the kit flip-flop's setup and hold. The logic bench's lock cases check the lock flag against the model loop.
   * - DR7
     - A 5.5 GHz reference at the slow corner pairs the wrong edges and the taps read ``0101``, which ends nothing.
     - degrades failure handling
     - ``01x1`` restarts at once, and a lock watchdog restarts once, then sets calibration failed.
     - Logic bench cases ``below_range`` (1.5 GHz) and ``above_range`` (5.5 GHz), which must end in calibration failed and never in ``locked``.
   * - DR8
     - A stopped reference freezes the logic with ``locked`` asserted and the status unreadable.
     - degrades loss-of-lock detection
     - Registers and a reference watchdog on ``clk_bus``.
     - Logic bench case ``reference_stop``: ``locked`` clears, reference lost reads 1 over the bus, and the loop locks again after the restart.
   * - DR9
     - A start-up gate on the PFD's reference input makes an edge when it opens, ``up`` sets and the loop runs to minimum delay.
     - blocks range and lock time at 2 GHz
     - The ``up`` flip-flop is held in reset until the first ``ph5`` edge, and its clock is never gated.
     - ``pfd_release`` block bench at every corner, and the ``search`` bench's lock from reset at 2.0 GHz at every corner in the model.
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
     - ``up_at_zero`` row of the ``pump_match`` block bench at every corner, and the ``loop`` bench's low run, which steps the code up with ``vctl`` at 0 V at every corner (it locks at every corner, at ff after the search's next step up).
   * - R2-2
     - A coherent 100 MHz bus clock samples a 200 MHz toggle at the same level every time, so a healthy 3.2 GHz reference reads as lost.
     - blocks lock
     - A request and acknowledge handshake replaces the toggle.
     - Logic bench case ``coherent_bus``: a 3.2 GHz reference with the bus at the reference over 32, never read as lost.
   * - R2-3
     - The search judges ``vctl`` 8 reference cycles after a code step, before a right band has climbed past 25%, and skips it.
     - blocks lock time
     - The search waits 4 logic cycles a step, steps up at once while the line reads short, holds up to 16 logic cycles while it reads long, and steps down above 75% (DR19).
     - The plan changed since (every step up presets ``vctl`` and releases, DR27). The ``search`` bench's lock from reset at every reference and corner, and the logic bench's ``step_spacing`` case.
   * - R2-4
     - ``vctl`` at a rail no longer corrects phase, but the pattern stays ``00x1`` from 0.63 T to 1.25 T, so ``locked`` stays set with 25 ps of error.
     - degrades lock detection
     - While locked, a ``vctl`` outside the window for 8 logic cycles with no code step left or allowed declares loss of lock.
     - Logic bench case ``manual_slow``: a manual code at 4 GHz with the cells slowed until ``vctl`` reaches the supply ends in loss of lock.

Findings of the review of the first loop and of the revised plan
----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - A static ``pfd_en`` lets the PFD's flip-flops reset themselves at power-up and arm the start-up hold before any real edge, so a loop settled at 2T reads a small error against the nearest ``ph0`` edge.
     - blocks lock, phase error, duty, power
     - The bench raises ``pfd_en`` with a 20 ps edge after it lets ``vctl`` go. Lock also needs the right count: ``ph1 - ph0`` within T/5 ± T/10 and ``q1 q2 q4`` reading ``00x1`` over the judged cycles.
     - ``loop`` bench at every corner (``spacing_ok`` and ``pattern_ok`` printed with ``locked``).
   * - DR12
     - The first line reached the band at the typical corner only: code 0 at 75% was 391 ps at ss with doubled wire, code 15 at 25% was 417 ps at ff, and the slow edges at ss shrank the pulse to 15.6% duty by ``ph5``.
     - blocks range, overlap, lock and duty at ss
     - A more heavily starved cell (8:6-fin inverter, 5+5-fin transmission gate, 3 + 5-fin single-device starving legs) whose window ratio is 1.46 to 1.68, three binary band capacitors and one switched starving leg for c3.
     - ``line`` bench rows ``range``, ``overlap``, ``range_wire2x``, ``overlap_wire2x`` and ``preset_delay`` at every corner; ``loop`` bench ``duty`` at every corner.
   * - DR13
     - Open band capacitors' plates held only by leakage (estimate found 1000 times too fast).
     - none (checked)
     - None needed. Rise and fall delays are printed apart.
     - ``line`` bench prints rise and fall delays at every corner.
   * - DR14
     - Wire load counted twice on the line's signal nets and on six other port nets.
     - degrades range, overlap and both wire ×2 rows
     - Each net carries its wire load once, in the block that owns it. ``dll_analog``, as the top of the IP, carries the loads of its own ports.
     - Project test ``test_every_net_of_dll_analog_carries_one_wire_load``, which flattens ``dll_analog``, with planted cases that load a port twice and miss a net.
   * - DR15
     - A TSPC output floats for up to 1 ns at 2 GHz, and a fast hot off device leaks about 20 mV a fin over that time.
     - degrades a margin at the hot crossing
     - None needed: at the fast-process, 125 °C, 0.665 V crossing a high ``q3`` droops 18 mV and a low one rises 25 mV over the 1 ns float, against a switching point near 330 mV.
     - ``divider`` bench at the ``ff_hot`` crossing (``make crossings``), recorded in the README.
   * - DR16
     - The first line bench averaged its gain over 70 mV and 175 mV spans and could not see a peak.
     - degrades bandwidth and lock time
     - Local slopes in steps of 5% of the supply, inside and outside the window.
     - ``line`` bench rows ``line_gain_evenness`` and ``line_gain_outside`` at every corner.
   * - DR17
     - Devices longer than 20 nm can't be drawn in ASAP7.
     - blocks the pump and PFD as drawn
     - Stacks of 20 nm devices.
     - Project test ``test_every_gate_is_20nm``, with a planted 40 nm leaf, and the pump and PFD block rows at every corner.
   * - DR18
     - With geometric steps set for the fast corner's span, the slow corner's window ratio of 1.18 to 1.22 leaves codes 14 and 15 overlapping by 5 to 9%.
     - blocks overlap at ss
     - The window ratio is now 1.46 to 1.68 at every corner and wire setting, so steps of up to 1.22 keep 20% overlap or more. The gain above the window goes on (code 0 at the supply is 7 to 8% faster than at 75%). The steps are not near-geometric: the step into code 8 runs from 0.81 (ss) to 1.17 (ff, wire ×2), because the band capacitors carry the passive spread and the starving leg on c3 does not.
     - ``line`` bench ``overlap_pct`` and ``R`` at every corner and wire setting.
   * - DR19
     - A fixed search wait is too short for the slowest climb into a band and too long for the lock time.
     - blocks lock time and range in the model
     - The sampler gives the sign of the error (``q5``), and the search holds while the line reads long.
     - ``tap_sampler`` bench row ``sampler_sign`` at every corner, the ``search`` bench at every reference from 2.0 to 4.0 GHz in 0.1 GHz steps at every corner (row ``lock_time``), and the logic bench cases ``fast_cells`` and ``code15_edge``, which land on code 15.
   * - DR20
     - The loop bench's 1 ps test on the error itself rejects static error that the budget allows.
     - blocks lock
     - Lock is a spread of at most 1 ps over the last 20 cycles with ``vctl`` in the window and the right count. The settled error is held by its own row.
     - ``loop`` bench ``spread_ps`` and ``phase_error_ps``, and the judge's own tests.
   * - DR21
     - The planned line staircase (2016 points) does not fit the CPU budget.
     - blocks the CI limit on a 2-core machine
     - Every code at the two window edges, and the 5% staircase only at codes 0, 7 and 15, on one cell between its neighbours.
     - Core-minutes of the ``line`` bench and of the whole ``.ci/run``, recorded in the README.
   * - DR22
     - The bandwidth spread had no term for the pump's own small-signal gain.
     - blocks bandwidth
     - A ±12% term of its own, and the model's pump fitted from the transistor pump.
     - The model's pump is fitted from the transistor pump and PFD at the bench's corner (charge per picosecond within 1 ps of lock for each sign and at ±3 and ±20 ps), and the ``model`` bench prints ``pump_charge_error_pct`` and f_ref/BW for every band at every corner.
   * - DR23
     - Released with the line 15 to 24 ps long, ``ph5`` sets ``dn`` first and the loop heads for 2T.
     - blocks lock in the low run
     - The low run starts one code faster with ``vctl`` at 0 V and the line short, then steps the code up. At ff the band entered at 0 V (code 8) locks at the window's lower edge, where the delay gain is near zero and the error wanders by several picoseconds, so the run also makes the search's next step up, 40 cycles after the first, and locks on code 9.
     - ``loop`` bench low run at every corner.
   * - DR24
     - The reference watchdog's count fits only a bus clock up to about 1 GHz, and a reply synchroniser inside the restart hold never replies.
     - degrades loss-of-lock detection
     - A register lengthens the count, and the reply path stays outside the restart hold.
     - Logic bench cases ``fast_bus`` (1.25 GHz bus with register 13 written first) and ``reference_stop``.

Findings of the review of the corner line, the logic and the model
------------------------------------------------------------------

The logic and model findings are built into ``dll_control`` and the model, each with the case that covers it. The loop's runs from short (DR27) are built. The PFD's start-up hold (DR38) and the equal edges of the line (DR25, DR26) are repaired, except the spacing at ff, which stays on the open list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - In lock at 4 GHz the rising taps' adjacent spacings alternate around T/5 by ±1.7 ps at tt, ±2.4 ps at ss and ±3.5 ps at ff, and by ±5.1 ps at ff at 2.0 GHz, because the two halves carry alternate taps.
     - blocks spacing
     - Match each half's rise and fall (fin ratio, transmission gate split, cross-coupling) to within 1 ps of T/5 at every corner at 2.0 and 4.0 GHz.
     - Each tap blends the two halves through a 1:1 inverter, codes 0 to 7 add a second cross-coupling stack, and the output dummy carries a next cell's gate load. The ``loop`` bench's own row ``spacing_nominal`` gives 0.57 ps (tt), 0.95 ps (ss) and 1.14 ps (ff, open), and the ``mismatch`` bench runs the 20 seeds. At 2.0 GHz the open line at ff still alternates by 1.45 ps (``review-equal-edges-2ghz``, open).
   * - DR26
     - The odd taps' duty falls along the line, to 47.16% on ``ph5`` at ss and 46.85% with doubled wire.
     - blocks duty with mismatch
     - The equal edges of DR25, every duty within 48 to 52% without mismatch.
     - The ``loop`` bench's own row ``duty_nominal`` gives 48.49 to 50.78% at every corner, and the falling edges' evenness is 1.34 to 1.42 (``line``).
   * - DR27
     - A code step into a line longer than T at ff rang for 22 cycles with ±40 ps of error.
     - blocks lock robustness, agreement, lock time
     - Every step up presets ``vctl`` and releases the PFD, so the line approaches one period from below.
     - Built into ``dll_sequencer`` and run by the ``search`` bench at every reference and corner and the logic bench's ``lock_2g0``, ``lock_3g0``, ``lock_4g0`` and ``drift_steps``. Both ``loop`` runs at every corner start with ``vctl`` preset high, the line short, ``pfd_en`` raised by a logic edge after the preset ends and no code step inside the run, one landing near 30% and one near 70% (rows ``lock_typical``, ``lock``, ``phase_error``, ``duty``, ``power``). ``make loop_2ghz`` runs the same at 2.0 GHz outside CI.
   * - DR28
     - Search steps came 5 logic cycles apart, not 4, so 40 reference cycles a step.
     - blocks lock time margin
     - Every count decides on its own last edge.
     - Logic bench case ``step_spacing``: each step comes on the first edge that can act on a below-window sample, at least one spacing is exactly 32 reference cycles and none is shorter. ``search`` bench.
   * - DR29
     - A reachable reference whose lock point sits just inside the window at code 15 ended in calibration failed.
     - blocks range and lock time in the model
     - Code 15 starts from the supply and short, and fails only below 25% with the line short.
     - Logic bench case ``code15_edge`` (cells sped up so that band 15 locks near 27% at 2.0 GHz).
   * - DR30
     - A reference stop with the range check on ended in calibration failed for good.
     - degrades failure handling
     - A reference loss clears the meter, and the sequencer waits in preset for a fresh in-range count.
     - Logic bench case ``range_relock``: the reference stops for two range-meter windows with the range check on, status reads reference lost during the stop, and the loop relocks with no calibration failed.
   * - DR31
     - A lock count of 100 could never be reached, because the lock watchdog counted it too.
     - degrades register 12
     - The watchdog counts from the sequencer's start, and its limit grows with the lock count beyond its reset value of 8.
     - Logic bench case ``lock_count_100`` at 2.0 GHz.
   * - DR32
     - After a 100 ns reference dropout while locked, the code stepped the wrong way and ``locked`` never dropped.
     - degrades loss-of-lock detection
     - Every step up presets and releases, and every drift step clears ``locked`` until the lock count passes again.
     - Logic bench case ``dropout``: ``locked`` clears and the loop locks again.
   * - DR33
     - The model tied a cell's swing to its delay, so its line kept its edges to about 1.4 T where the transistors lose them at 1.1 to 1.2 T.
     - blocks agreement and lock time in the model
     - A swing state of its own in each model cell, with the edge-loss point fitted from a one-cell transistor point near 1.2 T at 4 GHz.
     - The ``model`` bench's ``edge_loss_error_pct`` at every corner, and the ``agree`` bench. The fitted edge-loss length itself is 1.5 to 1.66 T against the transistor line's 1.2 to 1.3 T, which stays open: ``review-model-edge-loss``.
   * - DR34
     - The model's pump had one gain at every phase error.
     - blocks agreement
     - Slopes fitted within 1 ps of lock for each sign and at ±3 and ±20 ps, and the widening modelled as a continuous state.
     - The ``model`` bench's ``pump_charge_error_pct`` at every corner, and the ``agree`` bench.
   * - DR35
     - The model's delay gain inside the window was never fitted, only its end points.
     - blocks bandwidth
     - Three or more ``vctl`` points per fitted code, with the slope checked at both window edges.
     - The ``model`` bench's ``slope_error_pct`` at every corner, which fails above 5%.
   * - DR36
     - Bandwidth from the first-order formula is 8% optimistic at the fast end, and the bias adds a pole.
     - blocks bandwidth
     - Bandwidth from the model's own phase-step response for every band at both window edges.
     - The ``model`` bench (row ``bandwidth``, open on the longest bands: ``titratedtaps:spec:bandwidth``).
   * - DR37
     - The model's pump recovery started from the preset pin alone.
     - degrades lock time in the model
     - The recovery follows a smooth function of ``vctl``, fitted from a deck that drives ``vctl`` down from the supply with ``dn`` pulses.
     - The ``search`` bench's lock times, and the ``agree`` bench.
   * - DR38
     - The PFD's start-up hold arms too late for a line near one period, so the first ``dn`` pulse runs a whole period long (ss at 2.0 GHz, 36 to 56 ps short; also seen at tt with the line 41 to 61 ps short in the ``agree`` bench's first runs).
     - blocks DR27's release
     - The hold must catch the first ``ph0`` edge after the first ``ph5`` edge for any line from 15 ps short of T to T/2.
     - The reworked hold synchronises ``pfd_en`` to ``fb``, keeps hold devices in the evaluate stacks and arms a fast copy. The ``pfd_release`` bench releases 15, 30 and 60 ps short at 2.0 and 4.0 GHz and 400 ps short at 2.0 GHz, and its row ``pfd_first_dn`` holds the first lone ``dn`` within 5 ps of T - D at every corner. The model's fit warms four cycles before it reads the reset overlap, because the first pulse after ``pfd_en`` comes with the line a whole period long. The ``agree`` bench still raises ``pfd_en`` while ``vctl`` is held.
   * - DR39
     - After a step up, ``hi`` from the preset itself stepped the code back down.
     - blocks range and lock time
     - Reading ``hi`` ends the preset, and ``hi`` is ignored after a release until the window or ``lo`` has been read once.
     - Logic bench cases ``slow_cells`` (a step up at 4.0 GHz with the cells at 0.725 of their speed, whose presets reach above 75%, does not step back down) and ``slow_descent`` (the same with the pump table halved, so that ``vctl`` still reads above 75% one logic cycle after a release; the case fails itself if no such reading happened), and the ``search`` bench.
   * - DR40
     - With a two-flop synchroniser on the comparator a step took 40 reference cycles.
     - degrades lock time
     - The comparator passes one flip-flop on the opposite edge of ``clk_logic``.
     - Logic bench case ``step_spacing``, and the ``search`` bench's lock times at every reference and corner.
   * - DR41
     - The lock watchdog turned the second drift step into a restart.
     - degrades drift tracking
     - Every drift step starts the watchdog's count afresh.
     - Logic bench case ``drift_steps``: two drift steps in a row, with a lock count that would exhaust a watchdog counting from the first start, keep lock without a restart.
   * - DR42
     - The bench split left ``lock_time`` with no figure.
     - blocks lock time
     - ``lock_time`` reads ``search.lock_cycles``.
     - Sign-off's own check that the project's copy of the locked limits matches the lock.
   * - SB1
     - Reported f_ref/5.7 for a late ``ph5`` at ss, band 7; runs read f_ref/37.
     - degrades bandwidth
     - Model steps ``ph5`` into its detector; pump fitted within 1 ps each sign; table retaken.
     - ``agree`` rows ``step_bandwidth``, ``step_model_agreement``.

Each logic case for DR28 to DR32, DR39 to DR41 was also run once, outside CI, against a copy of the RTL with only its own fix taken out, and failed there. Taking out only the rule that ignores ``hi`` after a preset still passes ``slow_cells``, because ``vctl`` is below 75% one logic cycle after each release at that speed, which is why ``slow_descent`` exists. The old ``range_relock`` stop of 48 bus cycles passed with the DR30 bug in place, so the stop now lasts two meter windows.

Of the lesser points of this review, the non-monotonic step from code 7 to code 8 is covered by the logic bench cases ``code8_reach`` and ``code8_faster``: at 2.86 GHz the first locks on code 8 at the fit's speed, and the second repeats it with the cells sped up 1.123 times just after the step into code 8, which makes code 8 faster than code 7 at 25%, and must hold code 8 for exactly one step and lock on code 9 (the tt fit has code 8 longer than code 7, so a plain search can't show the step), and the landing control of every reference is printed by the ``search`` bench. ``code`` and ``icp`` come from flip-flops on ``clk_logic``, a ``01x1`` restart needs two successive patterns, the sticky bit is set only by a loss after a lock, manual mode releases from code 0, and two restart writes within one handshake round trip no longer cancel (``doc/dll_control.md``; the reset test and the logic bench run them, with no case of their own for the last two). A bus faster than about 1 GHz still reads reference lost after every reset until register 13 is written.
