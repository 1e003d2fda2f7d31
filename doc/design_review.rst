Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand
(headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run).
A second reading of the plan added cases 15 to 19, and a review of the split closed-loop run and the completed
logic added cases 20 to 25. With the specification's table met, a review of the signed-off design added cases 26 to
30, a reading of the plan beyond the table added cases 31 to 35, case 36 came from rerunning the pump's charge
deck with finer phases and several cycles at each, a review of the ring-timed PFD reset added cases 37 to 42, and
case 43 came from a closed transistor run with supply ripple.
Each row gives the failing case, how serious it is, what was done
about it, and the test or run that covers it. Where the covering test belongs to later work, the row says so and the
item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The loss-of-reference monitor sampled a reference toggle on the divider edge, which lock aligns with the
       reference edge. MASH 1-1 moves that edge by a ring period either way, so up to 62% of divider edges saw no
       change and cp_hold would assert within a few cycles of lock. ``lock_detect`` had the same flaw.
     - serious
     - The reference advances a count on its falling edge, 10 ns from the aligned edges, sampled by one timed divider
       flop. ``lock_detect`` counts reference minus divider edges and calls a slip at a change of 2.
     - ``ref_monitor`` and ``lock_detect`` unit tests (``tests/rtl``); the locked-cycle test at N = 9.8304, 9.03168
       and 11.99 with dither (``tb_pll_ctrl_locked``); the ``logic`` bench's loss-of-reference case; the model's
       ``freeze_edges`` row over 64 stopping phases at both audio ratios, at every corner.
   * - 2
     - ``band_search`` sampled the divider output with the reference, above Nyquist, so counts folded and the search
       ended on code 7 with a false failure.
     - serious
     - Count divider edges in the divider's own domain, in a window opened and closed by synchronised reference toggles.
     - ``band_search`` unit test; the ``logic`` bench's cold starts at N = 9.0, 9.03168, 9.8304 and 12.0; the model's
       ``lock_time`` row, whose cold starts run the Verilated band search at every ratio and corner.
   * - 3
     - A binary search on vmid counts keeps the floor code of the bracketing pair, leaving a blind gap at each band
       boundary, and the end-band failure flag had the same blind spot.
     - serious
     - Count the other code of the pair and keep the nearer; at an end code count again with vctrl at vlow or vhigh.
     - The model's ``lock_time`` row over N = 9.00 to 12.00 in 0.01 steps at every corner; the ``logic`` bench's target
       outside every band (band search reports failure and the PLL does not lock). Cases at exactly 8% overlap are not
       built.
   * - 4
     - The ring's range could not survive layout: the planned top of 1100 MHz at tt, after extraction and the slow
       corner, lands at 340 to 550 MHz.
     - serious
     - Every ring and bank node carries junction areas and 10 fF of wiring, and the schematic top band reaches
       700 MHz at ss_125c_1v71.
     - The drawn ring (``layout/vco.py``): ``signoff/vco.toml`` passes Magic and KLayout DRC, netgen LVS and
       extraction, and its ``ring_top`` row holds band 7 at 1.25 V above 600 MHz on the extracted ring at every
       corner; the ``osc`` bench (``tuning_high``, ``tuning_low``, ``band_overlap``) and every other bench of
       ``signoff/pll.toml`` simulate the extracted ring. The planted fault ``vco_bank_plate_open.patch`` fails LVS.
   * - 5
     - A plain pfet_01v8 input pair in the pump's amplifier stops conducting near 0.4 V at slow-cold while the NMOS
       pair starts near 0.75 V, so the replica loop opens near vmid.
     - serious
     - The PMOS pair of ``cp_ota`` is pfet_01v8_lvt.
     - ``pump`` bench (``pump_mismatch`` and ``pump_mismatch_mc`` at -40 and 125 C at every corner), and the ``ota``
       bench's own row ``ota_gain`` (gain over a common mode of 0.3 to 1.3 V, at -40 and 125 C at every corner).
   * - 6
     - ``clkmux`` had no reset, so from an unknown power-up state the loop side could stay enabled with the ring off,
       and disabling the ring before the mux let go hung it.
     - serious
     - A reset clears both enables while the ring is off; ``pll_ctrl`` drops sel and waits for ack before it turns the
       regulator off.
     - ``mux`` bench (``mux_min_phase``); the initial-state and stopped-ring cases are listed in the datasheet.
   * - 7
     - The planned filter gave 41.6 degrees at tt with the pump's sampling delay and 33 degrees at ss, and the jitter
       and supply budgets were understated.
     - serious, rows still met
     - Zero at fc/5, C1 pole at 5 fc, third pole at 20 fc (about 130 pF); budgets restated.
     - The model's ``loop_bandwidth`` (tt) and ``phase_margin`` (every corner, worst over N = 9.0 to 12.0 on the bands
       that band search picks) rows, from the measured pump gain, filter and ring gain; the ``supply`` bench
       (``supply_jitter`` at every corner) with the model's closed-loop response, loop peaking included.
   * - 8
     - The loop bench repeats block benches and the model before a long transistor loop, which meets the default
       30-minute run limit.
     - minor
     - The loop bench splits into a settling run on the fitted ring and ten transistor cycles, about 17 minutes of
       CPU a corner, with ``minutes = 45``; the whole transistor loop is ``make loop``, outside sign-off.
     - ``loop`` bench CPU time in the datasheet and the CI log. The ``supply`` bench measures one ripple period at
       50 points a ring cycle after a 200 ns lead; it costs about 2000 s of CPU a corner, over its budget, with
       ``minutes = 75`` (listed in ``signoff/pending`` as ``supply_bench_cost``).
   * - 9
     - A preset through R2 alone charges C2 with a 0.8 us time constant, too slow for band search windows.
     - serious
     - Preset switches on both the vctrl and the C2 node, fed from buffered taps in ``bias``.
     - The block characterisation's preset step (``preset_tau_s``), which the model's band search uses in
       ``lock_time``; the settling from the bias taps is slower than planned at ss (listed in ``signoff/pending``).
   * - 10
     - A ``pll_ctrl`` starting from reset runs soft-start and band search longer than the 3.5 us loop run, and the
       start phase was undefined.
     - serious
     - Fast relock mode (regulator up, band known, modulator from a given state); divider and ring nodes set by
       ``.ic``; the first phase and frequency errors are measured.
     - ``loop`` bench prints ``first_phase_error_ps`` and ``first_freq_error_ppm`` of its settling run, and
       ``model_match`` starts the model from the same state.
   * - 11
     - Stepping the regulator target in eighths ends at 7/8 of 1.5 V, and a ladder fed straight from vref loads the
       reference's source resistance.
     - serious
     - Target (ss + 1) / 8 of 1.5 V from a ladder on vrefb, a buffered copy made in ``bias``.
     - ``osc`` bench (``regulator_low``, ``regulator_high``); the model composes soft-start from one ring-loaded
       regulator step of the block characterisation (``lock_time``). The supply-ramp start-up of bias and regulator
       was run with design decks (``benches/design``), not as a row.
   * - 12
     - The pump switches conduct for the reset delay every cycle, so injection and charge sharing shift the static
       phase, which a DC bench cannot see.
     - serious
     - A PFD-and-pump transient near lock gives charge against phase for the model.
     - The block characterisation's PFD-and-pump transient feeds the model; ``model_match`` compares the model with
       the settling run at every corner; the ten transistor cycles fit the pump's charge against phase
       (``ten_cycle_charge``), which found the pump giving about 1.35 times its DC current in short pulses.
   * - 13
     - The pump output was named like the ring's vctrl, so a by-name netlist would bypass R3.
     - minor
     - The pump output is ``out`` and drives ``lpf.in``; the amplifier senses ``out``.
     - ``ip/pll.sp`` and the ``loop`` bench.
   * - 14
     - The power row's transistor bench leaves out ``pll_ctrl``.
     - minor
     - The datasheet reports the logic's power from the flow beside the row.
     - The ``power`` bench (analog blocks at 600 MHz, tt) and the ``flow`` bench's power of the routed logic, both
       in the datasheet's power section.
   * - 15
     - A band chosen hot leaves vctrl near the top of the window; cooled to -40 C, an NMOS V-to-I was expected to ask
       0.165 V more and leave the window, where the ring saturates, with no new search planned. On the transistor ring
       the cold ring is faster and asks less (0.77 to 0.60 V at tt); the tight direction is the reverse, a band chosen
       cold and held hot (0.82 to 1.17 V at ff).
     - serious
     - The ring's floor current mixes a part that rises and a part that falls with temperature, and the window holds
       both directions with margin.
     - ``band_hold`` bench, own rows ``hold_vctrl_low`` and ``hold_vctrl_high`` at the three corners.
   * - 16
     - A single reference toggle sampled near its own edge can see two toggles as none, so the monitor froze the pump on
       a healthy reference near half a cycle of phase error.
     - serious
     - A two-bit Gray count of reference falling edges; cp_hold only when the whole sampled count is unchanged over two
       divider edges.
     - ``ref_monitor`` unit test in ``tests/rtl``.
   * - 17
     - The supply-jitter bench left out the bias block, whose vrefb buffer can carry most of the ripple to the
       regulator.
     - serious
     - The supply bench includes the transistor bias block on the rippled supply; vrefb rejects 40 dB or more at 1 MHz.
     - The ``supply`` bench puts the transistor bias block on the rippled supply, with vref through its 10 kohm
       source resistance, at every corner (``supply_jitter``); vrefb's rejection is recorded in the datasheet.
   * - 18
     - Range checks on separate NINT and NFRAC writes refuse valid ratio changes and can leave a wrong ratio.
     - serious
     - Accept both writes while disabled and check the combined ratio when enable is set, refusing the enable with a flag.
     - ``pll_regs`` tests in ``tests/rtl`` (fields written while disabled, enable at 12.0, enable refused below 9.0
       and above 12.0); the ``logic`` bench's refused out-of-range enable.
   * - 19
     - Fast relock needs the regulator up, but the ratio could only be written with the PLL disabled and the regulator
       off.
     - serious
     - A relock state that opens the loop, keeps the regulator on and allows the ratio to be written; fast relock only
       from there, with a band valid for the new ratio.
     - ``pll_regs`` refuses a fast relock outside relock or without a valid band, and ``pll_ctrl`` opens the loop,
       moves the output to the reference, presets vmid and keeps the regulator up (``tb_pll_sequence``); the
       ``logic`` bench's ratio change through relock with fast relock, and the refused fast relock.
   * - 20
     - The ten-cycle check compared the net pump charge of two runs with 0.5 ns offsets, but the modulator's own phase
       over ten cycles moves the net charge by up to 102 fC, as much as the offset, and the ``.ic`` handoff of the
       ring is good only to about 0.1 ns.
     - serious
     - One ten-cycle run started in lock from the settling run's state. Every divider period must count 8 + p ring
       cycles for the p in force, and each cycle's net pump charge is fitted against its phase error at the PFD
       inputs, with the correcting sign and a slope within 30% of the pump's current.
     - ``loop`` bench, own rows ``ten_cycle_count`` and ``ten_cycle_charge`` at every corner.
   * - 21
     - Read with the relock state's vmid preset, the settling run seemed to start up to 8% off frequency, beyond the
       lock-in range.
     - minor, the bench already set the lock voltage
     - The settling run starts the logic in fast relock with the presets open, and the bench sets vctrl, the C2 node
       and the pump output to the lock voltage from the fitted curve; the vmid start belongs to the model's cold start.
     - ``loop`` bench's ``first_freq_error_ppm`` at every corner (a few ppm).
   * - 22
     - An asynchronous reset of the logic while locked asserted ``mux_reset`` at once while the ring still ran, and
       clearing the loop side inside a phase left a short pulse on the converters' clock.
     - serious
     - ``mux_reset`` comes from a flop that sets only after sel has dropped and ack has come (or a timeout) and ss has
       been 0 for 64 reference cycles, and it changes on the reference's falling edge; the digital reset never drives
       it.
     - ``tb_pll_sequence`` in ``tests/rtl``; the ``logic`` bench's disable case (which found the rising-edge version
       cutting the last reference phase to 0.1 ns); the ``mux`` bench's reset case at three phases at every corner.
   * - 23
     - The CI budget did not hold: two ten-cycle runs, a ring-loaded soft-start run and fault reruns came to about
       300 core-minutes.
     - serious
     - One ten-cycle run; the loop bench characterises the chosen band only; the regulator's settling comes from one
       ring-loaded step; every bench prints its CPU time.
     - ``cpu_s`` of the ``loop`` and ``model`` benches; the whole CI's wall time in the README.
   * - 24
     - ``lock_detect`` read as "difference steady" never locks at a fractional ratio.
     - minor, already handled
     - Lock after 128 cycles within one count of an anchor, loss on a move of two.
     - The ``logic`` bench locks at both audio ratios; the model's ``lock_time`` at every ratio.
   * - 25
     - NINT and NFRAC written in relock while the divider runs gave a bus-to-divider path that is either timed in
       2 ns or cut untruly.
     - minor
     - Bus-domain shadow registers, copied into the divider domain once, at the modulator's load edge after the
       synchronised release.
     - ``tb_pll_digital`` and the ``logic`` bench's ratio change through relock; the ``flow`` bench's constraints
       list the crossing as a true cut (``doc/flow.md``), and its timing rows hold at the slow and fast corners.
   * - 26
     - Jitter was reported at 491.52 MHz alone. At 451.584 MHz the fraction 0.03168 makes MASH 1-1 tonal near the
       loop's peaking, so the 44.1 kHz family's clock is the worse one (about 60 ps against 50.5 ps).
     - serious
     - The model prints jitter and its parts at both audio clocks, and the locked row ``jitter_rms_44k1`` (60 ps at
       tt) reads the 451.584 MHz figure. The loop bench and ``make typical`` take the ratio.
     - ``model`` bench, ``jitter_44k1_rms_ps`` with its parts (row ``jitter_rms_44k1``); ``make typical
       RATIO=9.03168``.
   * - 27
     - The charge table behind the spur figure had nine points 0.5 ns apart, one cycle each, so a few femtocoulombs
       at zero phase interpolated over +-0.5 ns could make the 1.584 MHz line by themselves, and a transistor record
       short enough to afford cannot resolve a line under about -30 dBc.
     - serious
     - The block characterisation takes the charge per cycle in steady state, finely around zero phase and 0.25 ns
       apart out to the modulator's spread, at five output voltages, and checks at every point that the charge has
       stopped moving. The model is compared with a 10 us settling run at 451.584 MHz cycle by cycle (``make spur``).
       The pulsed offset that linearises the pump is not built yet (``pump_linearisation`` in
       ``signoff/pending``).
     - ``model`` bench, ``spur_48k_dbc`` and ``spur_44k1_dbc`` at every corner from the steady-state curve;
       ``make spur`` at tt, ss and ff (``doc/spur.md``).
   * - 28
     - The amplifier's folded loads dominate its offset, and the mismatch limit was judged only over 10 samples, which
       says little about yield.
     - minor (margin)
     - The locked row ``pump_mismatch_3sigma`` (mean plus three sigma over 30 samples, both temperature ends, every
       corner). Four times the input pairs' current moved the mismatch only from 2.24 to 2.16% at tt (on a resized
       amplifier), so the pairs were kept and the 2% aimed at stays open. The resize of the cascode bias and tail
       mirrors that puts every device but the input pairs in saturation failed the charge curve's settling test at ss
       in CI and is not landed (``cp_ota_cascode_headroom`` and ``cp_mismatch_margin`` in ``signoff/pending``).
     - ``pump`` bench, row ``pump_mismatch_3sigma``; ``ota`` bench, figure ``ota_sat_margin_min_mv``.
   * - 29
     - The ring's phase noise (-87.9 dBc/Hz at 1 MHz for 1.9 mW) is set by the shared bias and the regulator, and the
       floor device's gate on vreg gives the ring as much gain from its supply as from vctrl.
     - serious against the stretch goal
     - Filtered floor and regulator references, larger mirror and V-to-I devices, checked by a transient-noise run of
       the ring. Not built yet (``ring_noise`` in ``signoff/pending``).
     - To come: the noise estimate and ``make ring-noise``; rows ``jitter_rms`` and ``jitter_rms_44k1`` today.
   * - 30
     - ``loop_bandwidth`` reports the open-loop crossover, while a reader may take loop bandwidth as the closed loop's
       -3 dB frequency, which is higher, with peaking.
     - minor
     - The row keeps the crossover. The model prints the closed loop's -3 dB frequency and peaking at both audio
       clocks, and the datasheet gives them beside the crossover at every corner.
     - ``model`` bench, ``closed_loop_3db_mhz``, ``peaking_db`` and their ``_44k1`` figures.
   * - 31
     - A pump offset of 2 to 3 ns moves the locked phase at the PFD's pins by as much, so ``lock_phase`` and
       ``model_match`` would lose their meaning.
     - serious
     - The offset's timing sits inside the PFD, with the same delay on the divider's path, so the pins stay aligned.
       Not built yet (``pump_linearisation`` in ``signoff/pending``).
     - To come: ``lock_phase`` and ``model_match`` with the offset on.
   * - 32
     - At 451.584 MHz the spread at the PFD is up to +-3.3 ns, so an offset of 2 to 3 ns still lets both edges move in
       a few percent of cycles.
     - serious
     - An offset of about 4 ns, and a charge curve sampled finely around zero and around the operating point. The
       curve's fine steps around zero and its span to +-3.5 ns are built; the offset is not
       (``pump_linearisation``).
     - ``model`` bench's charge curve at every corner; to come: the settling run's count of cycles within 0.3 ns of
       zero.
   * - 33
     - A DC bleed puts a reference line near -40 dBc on vctrl and keeps draining the filter while the pump is held.
     - serious
     - No bleed; a pulsed offset that is off while ``cp_hold`` is asserted. Not built yet (``pump_linearisation``).
     - To come: the model's reference spur and drift after a lost reference.
   * - 34
     - References filtered near 10 kHz settle only 22 to 51% during band search, so the search would count the ring at
       about half its final frequency.
     - serious
     - Precharge or bypass both filters until soft-start ends. Not built yet (``ring_noise``).
     - To come: the model's ``lock_time`` with the filters' settling.
   * - 35
     - A fine charge curve with settling cycles at five voltages costs 18 to 26 us of transient a corner, which the
       filter fault counts again, and a white-noise transient check of the ring would miss its flicker.
     - serious for the budget
     - Fine steps only where the curve bends, a monotonic sweep whose settling is checked at every point, and the
       whole curve as a make target with recorded results; the CPU of each part is printed. The ring check belongs to
       the quieter ring (``ring_noise``).
     - ``blocks_charge_cpu_s`` in the ``model`` and ``loop`` benches; the whole CI's wall time in the README;
       ``make charge-curve`` (``doc/charge_curve.md``).
   * - 36
     - The pump has memory: after a phase step its charge per cycle takes several reference cycles to settle, and its
       UP and DN sides give different charge per unit of phase in a transient. A static curve cannot hold memory.
     - serious
     - The sources are parked on a node of their own, held at out by a native follower whose gate follows out
       through 3 pF behind a sense stage (an lvt PMOS follower in its own nwell, driven from out through 1 pF and
       lifted by a native diode) and whose DC level a slow copy of the amplifier sets; a cascode under each source
       holds its drain still, behind 8/4 um switches; the amplifier's reference is out through 2.6 Mohm and 4 pF.
       Memory went from 17.6, 39.9 and 33.3% to 1.41, 0.95 and 1.73% at tt, ss and ff, and the slope error from
       20.2, 16.5 and 22.8% to 1.92, 2.91 and 1.55% (``pump_step`` bench on the schematic, CI run of 9dc9f87).
       The slope error misses at ss, on the DN side at the bottom of the window, and stays open in
       ``signoff/pending``; the designs tried, gain-boosted cascodes among them, are in ``doc/failures.md``.
       ``make spur`` follows the settling run within 3.2, 8.5 and 1.7% (commit 8993a22).
     - Rows ``pump_memory`` and ``pump_dynamic_match`` (``pump_step`` bench) and ``replica_margin`` (``replica``
       bench, both temperature ends); ``model`` bench, ``charge_slope_*`` figures; ``make charge-curve``,
       ``memory_*`` figures; ``make spur``.
   * - 37
     - With a reset timed by the ring, the static phase is the UP and DN current mismatch during the pulses times
       the time both are on, up to 4.8 ns, which can use most of ``lock_phase``'s 200 ps.
     - serious
     - Only the first step is built: a PFD reset of 1.4 ns at tt (1.8 ns at ss) past the switches' turn-on, so
       both pulses last about 1.4 ns in lock and the phase costs the mismatch times 1.4 ns. The ring-timed reset
       and its both-on charge row belong to later work.
     - ``lock_phase`` at every corner (77 ps at tt, ``signoff sim`` of the ``loop`` bench); ``pump_mismatch_3sigma``.
   * - 38
     - A late edge taken from the divider's own retiming would follow the modulus bit and make the DN pulse jump by a
       ring period from cycle to cycle.
     - serious
     - Not built: the reset is timed by two inverters of 1 um length, not by the divider. The ring-timed reset, when
       built, takes its edge from two flip-flops on the ring buffer's output.
     - To come with the ring-timed reset: the DN pulse's width per cycle in the settling run and the ten cycles.
   * - 39
     - With two long pulses a cycle the charge curve needs a tighter tolerance, which pushes CI over 45 minutes.
     - serious for the budget
     - CI takes the curve on the 0.25 ns grid alone, at reltol 1e-5 (the new pump scattered by 2 to 4 fC a cycle at
       1e-4) and two cycles a point, since the pump settles within a cycle; the fine points within 0.3 ns stay in
       ``make charge-curve``. The loop and supply benches take the curve at one output voltage. The block
       characterisation's parts run side by side only where half the cores stand idle (the filter fault's rerun).
     - ``blocks_charge_cpu_s`` in the ``model``, ``loop`` and ``supply`` benches; the whole CI's wall time in the
       README.
   * - 40
     - The noise estimate weights the pump's switches-on ``.noise`` by the PFD reset, and the block characterisation
       refuses an overlap outside 50 ps to 2 ns.
     - minor
     - The reset is the real overlap of the built PFD (1.40 ns at 0.8 V and tt, measured by the block
       characterisation in lock), so the weight and the check follow it; the in-band part rose from 2.5 to 4.2 ps at
       tt. A ring-timed reset would widen both.
     - ``jitter_inband_ps`` and ``jitter_44k1_inband_ps`` in the ``model`` bench; ``pfd_reset_ps``.
   * - 41
     - Linearising the pump cannot bring 451.584 MHz under about 48 ps, since MASH 1-1 through this loop gives that
       much on its own.
     - minor
     - The goals are 55 ps with the linear pump and 50 ps with the quieter ring. With the pump without memory
       ``jitter_rms_44k1`` is 50.9 ps and ``jitter_rms`` 48.8 ps at tt (model, estimate).
     - ``jitter_rms`` and ``jitter_rms_44k1``.
   * - 42
     - The replica bench drove out and read the replica node, which with a filtered reference measured paths
       outside the loop; the trial then gave the pump parameters that the bench alone set.
     - serious for the row's meaning
     - The ``replica`` bench breaks the loop at the amplifier's output in its own copy of the netlist and
       measures the loop gain by Tian's two injections; the pump has no parameter that a bench sets.
     - ``replica_margin`` at every corner and both temperature ends (61.0, 62.4 and 59.0 degrees or more at tt, ss
       and ff, ``signoff sim``).
   * - 43
     - The supply bench left the PFD and pump off the ripple, which moved the UP current through a vss-referred
       amplifier output: 197 ps at ss.
     - serious
     - The amplifier's driver sits on vdd, and the bench ripples every block.
     - ``supply_jitter``, ``supply_jitter_pump``.
