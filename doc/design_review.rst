Design review
=============

The plan was reviewed before any circuit was drawn, by reading the requirements and the plan and
working concrete cases through them. A second reading of the plan added the cases marked R. Rows 12
to 15 come from the review of the first cut, and the rows marked B from the review of the changed
bias, which worked the new plan through its worst corners before it was built. The rows marked C
come from the review of the output XOR with the ring on its lower pair, made the same way from the
specification and the changed plan, with the reviewer's own rebuilt circuit. The rows marked D come
from a review on paper of the changed search sequence (a DAC warm-up before every sample, 16-cycle
samples after the first step of a search, and the divider enabled one cycle before the ring), given
the specification and the changed plan only. Rows 16 to 23 come from the review of the drawn core and
the tracking bias, which reran the sign-off on a clean clone and stepped the supply after the sample.
Row 24 comes from the burst bench, which reads the idle between the pulses of a burst.
The rows marked E come from a review of the plan as changed for the held bias, the DAC's mismatch and
the logic's reset and outputs, given the specification and that plan only, with small circuits of the
reviewer's own on the kit. Each row gives the
failing case, how serious it was, what changed, and the test or run that now covers it. Runs are named by their sign-off row or bench; a row listed in ``signoff/pending`` is run and
printed but not yet met.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The divide-by-two was specified for half its input. A divider that drops edges at code 63
       reads low, the search keeps every bit and ends at code 63, about 20% high.
     - serious
     - cml_div2 divides 1.2 times the highest code-63 ring frequency of each corner, and the first
       static stage toggles at half of that.
     - ``divider_count`` at codes 0 and 63 at every corner; ``system_tt``.
   * - 2
     - With a 40-unit offset the first code step is about 3.8% at ss_cold against 1.5%.
     - serious
     - Frequency against DAC current was swept at all five corners before the DAC was sized
       (doc/notes/tuning_sweep.md). The corners need 47 to 81 uA for the channel, so the offset is
       54 LSB of 0.75 uA. The largest steps are then 0.99 to 2.04% over the corners, so
       ``step_max`` is still open.
     - ``step_max`` and ``step_max_mc`` on the tuning bench.
   * - 3
     - RUN dropped after the window with DIV_EN still high, so the free-running /2 added about 16
       counts to a 56-count window.
     - serious
     - CNT_EN gates the static counter for exactly WINDOW cycles, and RUN, DIV_EN and CNT_EN fall
       on the same REFCLK falling edge. The count is read four cycles later.
     - ``system_tt``; the logic bench case with a divider that keeps counting is pending with the
       model.
   * - 4
     - Idle logic broke the standby budget (clock gate, leakage, free-running synchroniser and a
       clock buffer: 6 to 10 uW).
     - serious
     - REFCLK is gated at the pin by one gate whose enable is set asynchronously and cleared on a
       falling edge of the gated clock. No flop is clocked while idle.
     - ``standby`` at ff_hot on the mapped cells.
   * - 5
     - READY rose with the bias of the last trial code, and a RESAMPLE during the search raised
       READY in its middle.
     - serious
     - Every search ends with a resample at the kept code. A RESAMPLE while busy is latched and
       served afterwards.
     - ``system_tt`` (its pulse follows READY with no RESAMPLE); RTL test in tests/rtl.
   * - 6
     - Start failed at ss_cold, and a static step on the output could pass as oscillation.
     - serious
     - pulse_seq is sized from the slow corner, GATE lags TAIL_EN, the output buffer's tail is on
       GATE, and start is taken on half-cycle peaks, so a static step gives no peak.
     - ``start`` at codes 0 and 63; measurement test ``test_static_step_is_no_oscillation``.
   * - 7
     - Swing at code 63 fell to about 0.77 Vpp (output pole, partial steering).
     - serious
     - 200 ohm PMOS loads at about 3.4 mA. The stage tails were raised to 1.2 mA so that the
       ring drives the wide XOR quad fully.
     - ``swing`` at codes 0 and 63 at every corner.
   * - 8
     - Wake-up kick on the held bias was ten times its budget (17 to 55 mV on VBN_H).
     - serious
     - Tails at about 0.3 V overdrive, 4 pF and 8 pF hold capacitors, a cancelling capacitor from
       VBN_H to TAIL_ENB, and the tuning bench runs on held bias with the pulse sequence.
     - ``pulse`` prints ``vbn_step_mv`` and ``vbp_step_mv``; tuning bench; ``model_agreement``
       (pending with the model).
   * - 9
     - Counting rising edges of Q[6] reads 128 high for residues 64 to 127.
     - moderate
     - The logic counts synchronised falling edges of Q[6] and reads at least three cycles after
       the freeze. Each counter stage is clocked from the inverted output before it.
     - RTL test with 2 us windows (residues on both sides of 64); logic bench pending with the
       model.
   * - 10
     - An ideal IREF source with nowhere to go forward-biases a junction in standby.
     - moderate
     - Every bench drives IREF from a PMOS mirror on VDD (benches/bench_lib.spice).
     - ``standby``.
   * - 11
     - The whole-circuit bench would run past the CI budget.
     - moderate
     - RUN falls at the freeze, CNT_EN opens with RUN, and the tuning bench runs every code in one
       transient with 3 ns of ring activity each.
     - CPU times in the sign-off log.
   * - R1
     - A burst after a long standby got a 16-cycle resample, too short to recharge fully leaked
       hold capacitors.
     - serious
     - The first sample of a search and every resample are 48 cycles, and the later samples of a
       search 16. Each sample follows 8 cycles in which the DAC is on alone
       (doc/notes/failure_short_sample.md). bias_dac has a start-up kick that charges VBX_H from
       0 V, and VBN_H and VBP_H charge from the DAC's copies.
     - ``leaked_hold_shift`` and ``leaked_hold_swing``: the system bench pulls all three held
       nodes to VSS after its first pulse, issues one RESAMPLE through the logic and measures the
       next pulse, at every corner.
   * - R2
     - The output buffer sent a continuous carrier during every search.
     - serious
     - While OUT_EN is low the buffer's tail current flows through a dump pair on the ring with
       its own loads, so the outputs sit at VDD and the ring keeps its load. The first fix, a
       180 um PMOS short, was removed because its capacitance cost output swing.
     - ``system_quiet`` at every corner: the differential output during the search on the
       whole circuit.
   * - R3
     - Stop taken on half-cycle peaks passes a static or slowly decaying output.
     - serious
     - Stop is the last time after release at which the differential output, static level
       included, exceeds 10% of the amplitude, and the record must run on 1 ns past it.
     - ``stop``; measurement tests ``test_stop_counts_a_static_level`` and
       ``test_stop_fails_on_a_permanent_offset``.
   * - R4
     - READY stayed high after RESAMPLE until the clock woke, so a pulse could fire on stale bias.
     - serious
     - READY is the search's ready gated by the pending request, so it falls at the RESAMPLE
       edge with the clock stopped, and stays low until the new sample is held.
     - RTL test in tests/rtl (READY checked 1 ns after RESAMPLE).
   * - R5
     - The plain clock gate could give a runt or a second close edge.
     - serious
     - The enable is cleared only on a falling edge of the gated clock. In idle every flop but
       the first request synchroniser holds its state, so a short first clock after wake-up
       changes nothing else.
     - A gate-level sweep of RESAMPLE's phase is pending.
   * - 12
     - With fixed 1.2 mA tails and loads biased from a replica carrying only the DAC current, the
       channel needed 47 uA at ff_cold and 81 uA at ss_cold, and no 6-bit DAC could meet the step
       row.
     - serious
     - The DAC current sets the tails and the loads together (doc/notes/bias_dac.md). The channel
       now needs 91 to 102 uA over the corners, within a ratio of 1.12.
     - ``step_max``, ``step_min``, ``span_low`` and ``span_high`` and their mismatch twins on the
       tuning bench; the five-corner sweeps of ``make sweeps`` (doc/notes/tuning_sweep.md).
   * - 13
     - The start budget lost 0.35 ns to gate latency before the output moved.
     - serious
     - Two gates from ON to the tails, GATE about two stage delays later, and the XOR enabled one
       inverter after GATEB (doc/notes/pulse_seq.md).
     - ``start`` at codes 0 and 63 at every corner; the crossings (doc/notes/crossings.md).
   * - 14
     - The quiet output during a search was judged at tt only, and read 46 mV at ss_cold.
     - moderate
     - The row holds at every corner, and the dump pair leaves the outputs at VDD during a count.
     - ``system_quiet`` at every corner.
   * - 15
     - A clean-clone CI took about 36,000 core-seconds, beyond a 2-core machine's 120 minutes.
     - serious
     - The tuning bench leaves out the static counter (half its CPU) and keeps the ring on 3 ns per
       code, and the standby bench keeps only the supply current and stops at 260 ns. trtol=1
       stays, since without it the tuning frequencies moved by up to 4.6%.
     - CPU time of each bench in the README, from the sign-off run.
   * - B1
     - The four tail copies are L=0.15 with their drains at VBN rather than at their gates, so the
       tail carries 0.8 to 1.15 times the intended current over the corners and the load ratio
       runs from 0.65 to 0.94.
     - serious
     - The five-corner sweep was redone on the drawn bias chain rather than ideal sources, and it
       includes the copies' error. A long-channel copy was built and tried: the ratio then held
       within 2%, but the corners spread to a ratio of about 1.5 in channel current, because the
       copies' supply-dependent error is what pulls the corners together. The short copies stay,
       and the XOR loads were narrowed so that the swing holds at ss_hot code 63
       (doc/notes/failure_long_copy.md).
     - ``swing`` at code 63 at every corner; the supply crossings (doc/notes/crossings.md).
   * - B2
     - VBX_H, charged by 20 uA through a small switch, may not settle within the first 768 ns
       sample after the hold capacitors leak to 0 V.
     - moderate
     - VBX has the start-up kick that VBN had before, and its switch is the 4 um transmission gate
       of the VBN switch.
     - ``leaked_hold_shift`` and ``leaked_hold_swing`` on the system bench, every corner.
   * - B3
     - The current and energy budgets were not redone for the new bias: the pulse draws about
       8 to 10 mA, and a sample draws 0.35 to 0.5 mA.
     - minor
     - The budgets in the README and the datasheet give the present figures.
     - ``energy`` at tt.
   * - C1
     - With the dump pair draining into VDD, the lower pair's drains sit differently in a count and in
       a pulse, and ring1 ran about 1% faster in a pulse at ss_cold in the reviewer's circuit. The
       count calibrates the pulse, so this goes straight into the search error.
     - serious
     - The dump pair drains into loads of its own with 150 fF capacitors, as the outputs do. In the
       schematic code sweep (an exploration deck) a second pulse 10 ns after the first is 1.15%
       slower at ss_cold code 0, as slow as the count, so what remains there comes from the live bias
       recovering after the first pulse, not from the XOR's mode.
     - ``system`` and ``leaked_hold_shift`` at every corner (search, then a pulse, on transistors).
   * - C2
     - Ring1 peaks near VDD while the quad's gates sit at the rail, so the lower pair has almost no
       drain voltage and never saturates.
     - moderate
     - The lower pair is regular-threshold (its drains then sit about 0.15 V higher above its
       sources) and the quad is W=30. At ss_hot code 63 on the extracted core the swing rose from
       0.77 to 0.87 Vpp at 4.1 GHz. Source followers in front of the lower pair were tried and
       dropped: at ss_hot they shifted ring1 down by 0.8 V, which left the tail no room.
     - ``swing`` at codes 0 and 63 at every corner, extracted.
   * - C3
     - OUT_EN is not defined in the changed plan.
     - minor
     - OUT_EN comes from pulse_seq (ON through its input inverter and one more), so the quad is on
       for exactly the ON time and the dump pair for the rest.
     - ``start`` and ``system_quiet``.
   * - C4
     - The stop budget still assumes a 200 ohm load where the XOR's load is about 270 ohm.
     - minor
     - None needed: 2.3 R C is about 0.11 ns, within the 0.5 ns row.
     - ``stop`` at codes 0 and 63 at every corner, extracted.
   * - C5
     - The W=3 forcing pair holds ring1 at a smaller forced difference, which leaves less of the start
       budget after GATE.
     - minor
     - Kept, since its drain capacitance sits on every ring node; start is judged on the extracted
       core.
     - ``start`` at codes 0 and 63 at every corner, extracted.
   * - D1
     - The count runs with BIAS_EN low, so IREF and the DAC are off. If cml_div2 took its bias from
       IREF, every count would be zero and the search would end at code 63.
     - serious
     - None needed: cml_div2 has its own resistor reference, switched by DIV_EN
       (doc/notes/cml_div2.md), so it never loads IREF or the held bias.
     - ``divider`` and ``system`` at every corner, both with BIAS_EN low during the count.
   * - D2
     - A RESAMPLE during the power-up search lets READY rise after the search and fall again while
       the request is served, and a host may pulse in between.
     - moderate
     - None needed: READY is the search's READY masked by the pending request, so it stays low until
       the request is served. The RTL test now issues a RESAMPLE mid-search and requires exactly
       one rise of READY.
     - ``make test`` (tests/rtl/search_tb.sv).
   * - D3
     - After a long standby READY stays high until the request has passed its synchroniser.
     - minor
     - None needed: the pending request clears READY asynchronously, with the clock stopped.
     - ``make test``: READY must be low 1 ns after RESAMPLE.
   * - D4
     - Power-up with RESAMPLE low: if only RESAMPLE set the clock gate's enable, the search would
       never start.
     - moderate
     - None needed: RESET_N low also sets the enable asynchronously.
     - ``make test``: every search there starts from a reset with RESAMPLE low.
   * - D5
     - A resample after the hold leaked to 0 V may end short at the slow corners, by 0.2 to 0.33% of
       frequency on paper.
     - moderate
     - Measured instead: after the 8-cycle warm-up and the 48-cycle resample from fully leaked hold,
       the pulse differs from the one after the search by at most 0.052% (ss_cold, in the CI run
       of 8a77f60), so the 48-cycle resample recovers fully leaked hold
       (doc/notes/failure_short_sample.md).
     - ``leaked_hold_shift`` at every corner.
   * - 16
     - VBP_H was held against VSS while the loads' sources sit at VDD, so a 50 mV step of VDD after
       the sample moved a pulse at code 32 by -21% and +27% at tt (about 480 %/V).
     - serious
     - The five VBP_H capacitors are tied to VDD. With VBP_H wholly on VDD the ring still pushed
       55 %/V at ss_hot through its tails' drains, so a 0.38 pF MIM holds 8% of VBP_H against VSS,
       and the node's wire runs over a VDD plane (doc/notes/failure_supply_pushing.md). A host gives
       3 nF of decoupling per nH of supply loop for a pulse's own droop (2 nF before the chirp row
       of 0.2%; doc/notes/supply.md).
     - ``pushing`` at every corner (22 to 29 %/V against 30 in the CI run of 745d634);
       ``make decoupling``.
   * - 17
     - One replica finger and four tail copies set the whole tuning curve, with a sigma of about
       3.2% at code 63 over 8 samples and span_high_mc passing by 22 MHz.
     - serious
     - The replica is four load fingers at the load's own current density, so every DAC current is four
       times larger (380 to 582 uA), with eight copies into two tail diodes. The testbench's IREF
       mirror, which alone moved the curve by 1.8%, is now a W=16 L=4 pair, about a 0.5% reference.
       The code-63 sigma is 1.74% over 32 samples, against 1% (doc/notes/bias_dac.md,
       doc/notes/failure_replica_scale.md); it is listed in ``signoff/pending``.
     - ``make mismatch`` (32 samples, doc/notes/bias_dac.md); ``span_low_mc``, ``span_high_mc``,
       ``step_max_mc``; the crossing rows.
   * - 18
     - Holding RESET_N low kept the DAC on at code 32, about 1.3 mW at tt.
     - serious
     - Reset puts the search in START, with BIAS_EN, SAMPLE, RUN, DIV_EN and CNT_EN low and the clock
       gate closed. The search leaves START on the third REFCLK edge after release
       (doc/notes/search_sequence.md).
     - ``logic_reset_off`` (RTL and routed cells in Icarus); ``standby_reset`` at ff_hot.
   * - 19
     - DIV_RST, SAMPLE and BIAS_EN were decoded from the state after its flops, and a runt on
       DIV_RST at routed loads could clear the counter inside the window.
     - serious
     - Every output to the analog side leaves a flop. BIAS_EN, SAMPLE and DIV_RST are decoded from
       the next state and registered. DIV_RST still falls half a cycle before CNT_EN rises.
     - ``flow_unflopped`` on the routed netlist (four such outputs before, none now);
       ``routed_search``, a search on the routed netlist with the slow and fast SDF.
   * - 20
     - The frequency at a held code drifts with temperature (code 39 kept at ss_cold runs 6.2%
       fast at ss_hot), while the search runs at power-up only.
     - moderate
     - The datasheet gives the drift per degree and per millivolt at a held code by corner, from
       the search bench's model fit, and the change of temperature or supply after which a host
       must search again.
     - The search bench prints ``drift_pct_per_c`` and ``drift_pct_per_mv`` at every corner; the
       datasheet's host table.
   * - 21
     - Stop has 2% margin at ss_cold code 63 (0.49 ns).
     - moderate
     - The XOR's tail enable is now a copy of the TAIL_EN gate, so ON's release ends the output
       current one gate after ON's inverter. Stop is at most 0.35 ns at every corner and code on
       the extracted core (CI run of 745d634; doc/notes/pulse_seq.md gives the budget).
     - ``stop`` at codes 0 and 63 at every corner.
   * - 22
     - Standby margin fell to 13% (4.37 uW at ff_hot).
     - minor
     - The standby bench feeds the analog blocks and the logic from separate supplies and prints
       both. The logic draws 0.08 uW and the analog blocks the rest, most of it the off PMOS
       drivers of pulse_seq. The RUN pull-up of TAIL_EN, off the start path, is now L=0.18.
     - ``standby`` and ``standby_reset`` at ff_hot, with the parts printed.
   * - 23
     - The datasheet did not state that REFCLK must run until READY, that READY does not expire,
       what a resample costs, or that DATA 1 pulses run slower.
     - minor
     - The datasheet states each. The pulse bench prints the resample energy and the DATA 1 shift.
     - ``resample_nj`` and ``data_shift_pct`` on the pulse bench at every corner; the datasheet's
       host table.
   * - 24
     - After a resample VBP floated, so the tail copies drew into VBN: 11.2 uW between pulses at
       ff_hot.
     - serious
     - Pull-ups on BIAS_EN park VBP and both mirror gates at VDD
       (doc/notes/failure_dac_off_levels.md).
     - ``standby_burst`` and ``standby_powerup`` at ff_hot.
   * - E1
     - The search error budget does not close on paper: half of a 1.2% step, 2 counts, 0.5 mV of
       droop at 0.46% per mV and a pulse's own droop add to 1.04%.
     - serious
     - None needed in the circuit. The built steps are at most 0.86%, every pulse row on transistors
       runs 1 us after the sample, so the droop is in them, and a pulse's own droop is bounded by the
       host's decoupling. The budget lines were corrected to the built figures.
     - ``search_error`` (model, every corner), ``step_max``, ``pushing``, ``make decoupling``.
   * - E2
     - The code-63 sigma is 1.6% from the DAC alone against 1%, and the reference mirror adds to it.
     - serious
     - Not met. The testbench reference is now about 0.5% at one sigma, and the 32-sample run gives
       1.74%. Reaching 1% needs about 16 replica fingers (1.5 to 2.3 mA of DAC current, 8 nJ per
       resample).
     - ``make mismatch``; ``span_low_mc``, ``span_high_mc``; listed in ``signoff/pending``.
   * - E3
     - At slow devices, 1.9 V and 0 C code 63 reached 3534 MHz, below the span.
     - serious
     - The LSB was raised to 0.8 uA per replica finger. Code 63 now reads 3697 MHz there, which
       meets the span, but not the 3780 MHz budget; a larger LSB costs swing at ss_hot code 63
       (0.71 Vpp at 0.909 uA).
     - ``crossing_low_ss``, ``crossing_high_ss``, ``crossing_low_ff`` and ``crossing_high_ff`` on the
       crossing bench; the budget is listed in ``signoff/pending``.
   * - E4
     - The share of VBP_H on VSS rested on the 100 fF wire estimate, and 50 fF of error moves the
       pushing by about 6 %/V against 5.5 %/V of margin.
     - moderate
     - The share is now a MIM alone (0.38 pF), and VBP_H runs over a VDD plane. With 50 fF or 200 fF
       of wire the pushing at tt reads 20.9 and 20.2 %/V, against 17.9 and 31.7 %/V with the wire on
       VSS (doc/notes/supply.md).
     - ``pushing`` at every corner.
   * - E5
     - The standby split was inconsistent, and a REFCLK gate with an internal inverter (and2b_1)
       would take 0.36 uW.
     - moderate
     - The standby bench measures the routed cells: the logic draws 0.08 uW, of which 0.009 uW is
       REFCLK's own edges, and the analog blocks the rest. The plan's split was replaced by the
       measured one.
     - ``standby`` and ``standby_reset``, with the parts printed.
   * - E6
     - CNT_EN, RUN and DIV_EN fall on the same edge from different flops, so a /2 edge could slip
       into the count.
     - moderate
     - None needed: CNT_EN reaches the counter's input gate directly, while RUN passes pulse_seq and
       the ring takes several hundred picoseconds to stop, so the count closes first.
     - ``divider_count`` at codes 0 and 63 at every corner; ``system`` and ``system_tt``.
   * - E7
     - The order of SAMPLE and BIAS_EN at the end of a sample was not stated.
     - minor
     - None needed: BIAS_EN falls one cycle after SAMPLE (doc/notes/search_sequence.md).
     - ``make test`` (tests/rtl/search_tb.sv checks the sample lengths and edges).
   * - E8
     - A pulse draws about 9 mA, not the 5.5 mA of the budget, and a pulse 8 ns after another meets
       the supply still ringing.
     - minor
     - The energy row stands at 56 pJ against 100 pJ. The decoupling runs put two pulses 5 ns apart
       and report the worse, and the datasheet asks for more decoupling or damping for denser bursts.
     - ``energy``; ``make decoupling``.
   * - E9
     - The bias_dac current was understated: the copies draw twice the DAC current again.
     - minor
     - The notes and the datasheet give the block's supply during a sample (1.5 to 1.8 mA at tt) and
       the resample energy.
     - ``resample_nj`` on the pulse bench.
   * - E10
     - A short RESAMPLE inside a REFCLK high phase could be lost, and the reset values of READY,
       CODE and RANGE_ERR were not given.
     - minor
     - None needed: the RESAMPLE edge toggles a flop clocked by RESAMPLE itself, so the request stays
       pending until REFCLK goes low. Reset gives every output a value.
     - ``resample_phase``; ``logic_reset``.
