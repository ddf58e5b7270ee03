Design review
=============

The plan of ``kavit_dac`` went through one design review before work started, and its nine findings are DR1 to DR9. A second reading of the plan and the specification brought four more cases, R2-1 to R2-4, and a third reading of the block phase brought five, R3-1 to R3-5. Each row below gives the failing case, its severity, the fix, and the test or run that shows the fix holds. Where that test or run belongs to a part not built yet, the state says so and names the row of ``signoff/pending`` that keeps it open.

Severity is taken from the failing case alone:

- high: a signed-off block could fail on silicon, or a row could pass when it should fail
- medium: a row or the CI budget could fail for a reason that the design does not cause
- low: a cost or a delay

.. list-table:: Review table
   :header-rows: 1
   :widths: 6 28 7 24 24 11

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - State
   * - DR1
     - A 13/32 fs tone of 32 samples puts quantization error into the image bin (-35.6 to -54.8 dBc over phase), so a block with a 0.7 % gain error reads -37.9 dBc and fails. A value taken once per Ts also hides every pulse-width and skew error, so an image row could pass when it should fail.
     - high
     - Tone at exactly 2/5 fs with a period-5 code pattern, and the spectrum taken from the continuous waveform.
     - Unit tests of ``kavit.measure``: an ideal record below -100 dBc in the image bin, a planted 1/63 gain error at -39.8 dBc within 0.3 dB.
     - open: not built yet (``kavit_dac:spec:image*``)
   * - DR2
     - With a 21/50 fs tone, ideal codes put -42.7 dBFS at fout - 10 MHz with no ripple at all, so the dvdd_spur row could never be met.
     - medium
     - The ripple bench plays the 2/5 fs pattern over 50 samples, with and without ripple in one deck, and reads the spur from the difference.
     - Unit test: ideal codes below -90 dBFS in every ripple bin.
     - open: not built yet (``kavit_dac:spec:dvdd_spur*``)
   * - DR3
     - Equation (6) of the 2019 paper also moves B's sampling instant, so for alpha = 0.25 % at 13/32 fs it gives -39.5 dBc where the held waveform gives -44.1 dBc. The study's model checks would disagree by 4.4 dB for a reason that the design does not cause.
     - medium
     - The model also carries the fixed-code form, which the study reports beside the 2019 form and which the clock-buffer budget uses.
     - Unit test: the fixed-code form against a direct integration of the held waveform within 0.05 dB at three points.
     - open: not built yet (``kavit:study:model``)
   * - DR4
     - A mis-sized inverter mostly delays both edges of one phase and needs about 100 ps to reach -40 dBc, so an amux_inverter fault sized from the first numbers is not caught and the faults check fails.
     - medium
     - The mis-sizing is taken from a transistor-level run of the block. The design itself is not changed to make the fault visible.
     - The fault's signoff item, with the caught image figure at tt, ss and ff.
     - open: not built yet (``kavit:fault:amux_inverter``)
   * - DR5
     - A stacked diode cascode reference puts the IREF pin and the cascode gate above a 1.62 V supply at ss, and the cascode drain has no room for two Vdsat. The ideal IREF source of the benches hides both, so a signed-off block could fail on silicon.
     - high
     - Low-voltage cascode bias. The sizing code solves the unit overdrive, the cascode and the AMUX width together at ss, with 100 mV above both Vdsat.
     - ``test_headroom_matches_an_operating_point_of_the_whole_stack`` in ``tests/test_sizing.py`` and ``test_lowest_cell_headroom_matches_an_operating_point_of_the_whole_stack`` in ``tests/test_switch_sizing.py`` (the ss headroom of the weight-8 and the weight-1 cell against one operating point of each whole stack), figures in ``doc/sizing.md``. The rows ``iref_margin`` (AVDD less the IREF pin, at least 0.3 V) and ``bias_headroom`` (at most 0.1 LSB for 100 mV less at a weight-8 cell's switch drain) of the ``bias`` bench, on the extracted mirror, array and switch pair at tt, ss and ff in ``signoff run signoff/kavit_dac.toml``.
     - covered
   * - DR6
     - With a wildcard row ``kavit_dac:*`` on the pending list, a met dnl row that later reads 0.31 LSB at ss is covered and CI passes.
     - high
     - One pending row per specification row, no name a prefix of another, no wildcard over drc, lvs, pex or faults, and met rows dropped for good.
     - ``signoff lock`` against the locked list. The run in which a met specification row is made to fail needs a met specification row first.
     - covered: the dnl, inl and psrr rows and their mismatch forms are met at tt, ss and ff and have left ``signoff/pending``, so a later miss of any of them fails CI. ``signoff lock`` passes, and the faults ``msb_double_width_inl`` and ``cascode_gate_open`` make the met inl row fail on their patched copies in every ``signoff run``
   * - DR7
     - Model loading, fault copies and the larger extracted block take the first budget of 89 CPU minutes to about 120, past 60 minutes on two cores.
     - medium
     - One static deck for three rows, a 20-sample tone, nominal and mismatch forms of each row, faults held to the nominal rows, and a build-only target for fault copies.
     - ``doc/budget.md``, with each stage's measured time.
     - covered for the stages built so far
   * - DR8
     - The guard-ring check must fail on a missing GDS, so running it in CI before the ring is drawn fails every landing.
     - medium
     - The check runs in CI as the command of the guard_ring_gap fault, which is added with the ring.
     - The ``guard_ring_gap`` fault in ``signoff run signoff/kavit_dac.toml``: ``python -m kavit.check guard_ring`` on ``kavit_unit_array`` passes on the clean copy and prints its widest gap on the patched one. The checker's own tests in ``tests/test_guard_ring.py`` draw their rings inside the test.
     - covered
   * - DR9
     - make mc, about 18 CPU hours, does not fit one piece of work.
     - low
     - make mc is landed on one corner and a few seeds, then run whole in the background, sharded by seed.
     - ``doc/mc.md``, with the figures of the whole run.
     - open: not built yet (``kavit:mc:long_form``)
   * - R2-1
     - Two unit arrays mirrored about the block's centre line turn a linear gradient across that line into a gain error (2 % gives -37.7 dBc at 0.4 fs). Mismatch samples hold no gradient, so every row passes.
     - high
     - One array holds both sub-DACs interleaved. Their 63-unit centroids agree within a twentieth of a pitch, and the two one-unit cells sit either side of the centre.
     - ``tests/test_unit_array.py``: the committed arrangement passes ``kavit.check.arrangement``, the case ``tests/cases/arrangement_sub_dacs_one_pitch_apart.txt`` fails it, and the generator refuses an arrangement that fails.
     - covered
   * - R2-2
     - Resampling at 64 points per Ts (62.5 ps) misreads edge errors of 30 to 40 ps. A 40 ps edge error that truly gives -38.0 dBc reads -42.2 dBc at one grid offset and passes.
     - high
     - Each bin is the exact Fourier integral of the piecewise-linear waveform over ngspice's own time points, with a maximum step of Ts/200 or less.
     - Unit test of ``kavit.measure``: a 32 ps edge shift at several offsets from the time points reads -40 dBc within 0.3 dB.
     - open: not built yet (``kavit_dac:spec:image*``)
   * - R2-3
     - The AMUX windows are CK's own high and low times, and CK's duty cycle had no tolerance. A 49 % clock gives -32.0 dBc from the clock alone, while the block meets its own documents.
     - high
     - The port table and the datasheet allow at most 0.1 % of duty error. The image of that error, from the fixed-code model, is added in amplitude to the measured image before image_dbc is reported.
     - Unit test of the addition at one point against a hand calculation.
     - open: not built yet (``kavit_dac:spec:image*``, ``kavit:view:datasheet``)
   * - R2-4
     - A switch pair drawn with its drivers puts DVDD devices beside the steering switches, on the analog side of the N-well ring. DRC, LVS and extraction pass, and a ring check that tests closure only passes.
     - high
     - switch_pair is the steering quad alone, and switch_driver is a primitive of its own in the DVDD strip. The guard-ring check also fails on a DVDD device on the analog side of the ring.
     - So far, the drc, lvs and pex items of ``kavit_switch_pair_w1`` to ``_w8`` and ``kavit_switch_driver`` in ``signoff run signoff/kavit_dac.toml``: LVS matches each switch pair to a schematic of its two nfets alone, and the driver, with its pfets on DVDD, is a cell of its own. ``tests/test_guard_ring.py`` places a switch driver inside an N-well ring and the ring check fails. On the block, ``tests/test_dac.py`` runs the N-well ring check (kind nwell, net AVDD, the strips, their drivers and the clock buffer named as DVDD cells), which passes with all 23 of them outside the ring, and the ``nwell_ring_gap`` fault in ``signoff run signoff/kavit_dac.toml`` removes 2 um of that ring and is caught.
     - covered
   * - R3-1
     - Driver strips drawn inside N-well rings of their own put DVDD cells inside an N-well ring, so every clean block fails the ring check. The only pass left is to name another cell as DVDD, which switches the R2-4 guard off.
     - high
     - The N-well ring surrounds the analog part inside its P-tap ring, and the driver strips and the clock buffer sit outside it. The core holds no DVDD device.
     - ``tests/test_dac_core.py``: ``test_the_core_holds_no_dvdd_cell`` and ``test_core_ring_passes_the_ring_check`` (the core's P-tap ring, kind ptap, net VSS). ``tests/test_dac.py`` runs both ring checks of the block, the N-well ring (kind nwell, net AVDD, with the strips and the clock buffer outside it as DVDD cells) and the P-tap ring (kind ptap, net VSS), and both pass. The ``nwell_ring_gap`` fault in ``signoff run signoff/kavit_dac.toml`` is caught.
     - covered
   * - R3-2
     - The CI budget rested on 450 extracted devices where the block has about 1,300, so a tone run takes about 150 s and the transient rows alone about 88 minutes of CI on two cores.
     - medium
     - The block's specification benches run on its capacitance-only extraction, and the rows of the core, AMUX and clock benches hold the resistance of the rails, lines and phase nets. The tone record is 10 samples, with targets of 60 s a tone run and 25 s a static run.
     - ``doc/budget.md``: the core bench's measured time on the core extracted with resistance, and the tone run timed on the block extracted with capacitance only (1307 devices), with each lever and a projection of every stage.
     - partly covered: the tone run took 87.8 s through ``signoff sim`` against the 60 s target, and the static sweep is not measured, so the projection runs from 18 to 36 minutes on eight cores and from 73 to 144 on two (``kavit:extraction:block_rc``)
   * - R3-3
     - A unit at twice its width is wider than the unit cell and the channels beside it are full, while a wider switch pair leaves the cell's current unchanged, so the msb_double_width fault as first written is never caught.
     - medium
     - The fault doubles the width of the eight unit sources of one B8 group, and in the patched copy the array generator takes its column pitch from the widest unit.
     - The faults ``msb_double_width_inl`` and ``msb_double_width_image`` in ``signoff run signoff/kavit_dac.toml``.
     - partly covered: ``msb_double_width_inl`` is planted (sub-DAC B's cell 8_0, the array's column pitch from the wide unit) and caught by the inl row; ``msb_double_width_image`` waits for the tone bench (``kavit:fault:msb_double_width_image``)
   * - R3-4
     - Magic's resistance extraction can fail on a cell with no MOS device, so a plan that extracts ``kavit_load`` with resistance leaves its pex failing.
     - medium
     - ``kavit_load`` is extracted with capacitance only when signed off alone. Its resistance is held to 200 ohm by a test of ours, and its wiring resistance is taken in the block's extraction.
     - The pex item of ``kavit_load`` with capacitance only in ``signoff run signoff/kavit_dac.toml``, and ``test_drawn_resistance_is_200_ohm_at_tt`` in ``tests/test_load.py``, which holds each load of the extracted netlist within 1 % of 200 ohm at tt and the four within 0.2 % of each other.
     - partly covered: the load passes pex with capacitance only and its test (commit 20a80d4). Its wiring resistance, about 0.2 ohm a load from the drawn squares of met1, is in no extraction yet, because the block is extracted with capacitance only (``kavit:extraction:block_rc``)
   * - R3-5
     - Seven central binary units 2.8 % low give weight errors of -0.100, -0.050, -0.025 and +0.025 LSB, which a 0.1 LSB weight-error row passes, while the binary-to-unary step carries 0.20 LSB of systematic DNL and mismatch_dnl fails only once the core is closed.
     - high
     - The core bench also holds the step at every binary-to-unary transition, the weight-8 cell's error less those of the weight-4, 2 and 1 cells, at 0.05 LSB or less.
     - The row ``core_step_error`` of the ``core`` bench on the core extracted with resistance, at tt, ss and ff in ``signoff run signoff/kavit_dac.toml``. ``tests/test_measure_core.py`` plants weight errors that are each inside 0.1 LSB and a step of 0.175 LSB, and the step figure reads it.
     - covered

Probe of the image read-out
---------------------------

The figures of R2-1 to R2-3 were checked with ``python3 doc/review_probe.py``, a numerical model of the held output of both sub-DACs (20 samples of the 2/5 fs pattern, every edge settling with 30 ps). It reads the image at fs/2 - fout from the waveform's integral and from 64 points per Ts at five grid offsets. The table below is from the run on 2026-12-19 on commit e84d8b8 (the probe is unchanged since).

.. list-table:: Probe cases
   :header-rows: 1

   * - Case
     - Integral
     - 64 points per Ts, over five offsets
   * - A-to-B edges 32 ps late
     - -39.95 dBc
     - -45.48 to -36.72 dBc
   * - A-to-B edges 40 ps late
     - -38.01 dBc
     - -42.15 to -36.21 dBc
   * - CK at 49 % duty
     - -31.99 dBc
     - -32.80 to -30.58 dBc
   * - A and B 2 % apart
     - -37.72 dBc
     - -37.72 dBc
   * - A and B 1/63 apart
     - -39.73 dBc
     - -39.73 dBc

A gain error reads the same on both grids, so unit tests that plant only a gain error cannot expose the coarse grid.
