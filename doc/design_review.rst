Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and the locked rows only. Each
finding below was shown with a concrete failing case, worked by hand from the kit's model files. The fixes are
in the design as built; the last column names the bench or test that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ON and OFF thresholds placed on the wrong sides of vref. Light raises vpr and the differencing amplifier
       inverts, so a +20% step at 100 pA moves vdiff down by about 74 mV and every brightening fired OFF.
     - serious
     - ON trips when vdiff falls below von = vref - dV_on, OFF when it rises above voff = vref + dV_off; the
       threshold equations carry those signs.
     - steps bench (function_tt, function), which judges polarity; extractor tests in which swapped ON and OFF
       records fail.
   * - 2
     - Photoreceptor noise is set by the Miller capacitor, not the photodiode. With Cc = 10 fF the shot noise
       alone is 0.77 mV, the gain stage's white noise is multiplied by (C_pd + Cc)/Cc, and a 1:10 load master
       multiplies its own noise by 100 in power. The bench's current source is silent, hiding half the shot noise.
     - serious
     - Cc about 40 fF, Cout about 80 fF, a 1:1 load master, and the photodiode's 2 q I_ph added through the .ac
       transimpedance from pd to vpr.
     - noise bench (noise_vpr at every corner).
   * - 3
     - Reset settling ignored the follower's output resistance. U_T/I_sf is about 13 MOhm in series with C1,
       so tau was 15 to 17 us against a 40 us hold, leaving 1 to 2 points of residue after each event.
     - serious
     - 5 nA in the follower and a 10 nA amplifier tail (tau about 9 us), and a hold of at least 60 us at its
       shortest corner. The benches print the residue.
     - ramps and steps benches (residue figures); the model bench carries the residue of its own reset run
       (under 0.1 mV at every corner) into model_error_on and model_error_off.
   * - 4
     - Bias table and power budget disagreed: 20 nA into a 1:10 photoreceptor master made the pixel draw about
       550 nW against 220 nW.
     - serious
     - One bias table (bench current and ratio per master), with every budget computed from it, about 104 nW.
     - power bench (static_power).
   * - 5
     - ngspice puts gmin (1e-12 S) across every junction. At va = 0.9 V that is 0.18 pA, about 6 mV/ms of drift,
       which crosses the window inside the 20 ms idle count at both extreme corners.
     - serious
     - gmin=1e-15 in the signoff configuration's spice options, stated in the README; equal n and p switch
       diffusions on va so that their leakages cancel.
     - idle bench (idle_events) at every corner; threshold rows at 10 pA.
   * - 6
     - Window centred on too high a gain. Both nfets in weak inversion give a slope of about U_T, and the
       amplifier's input capacitance and finite gain give A_d of about 13.5, so a 57 mV window is 17 to 18 points,
       level with a +20% step at ss_1v62_0c.
     - serious
     - A window recentred from simulation: 60 mV on each side, about 14 points at tt (the first cut's slope at
       vsf is about 1.15 U_T).
     - threshold_on and threshold_off at every corner; function at ss_1v62_0c.
   * - 7
     - Kind models runs no DRC, LVS or extraction, so a drawn core with an open capacitor unit would pass.
     - serious
     - A configuration of kind analog for the core once it is drawn, with its own locked limits; the planted
       layout fault targets it.
     - core configuration (not built yet, listed in signoff/pending).
   * - 8
     - A halving at 10 pA fires twice. The slow pole is 70 us or more, the reset stores the level before the
       photoreceptor has settled, and the rest of the step fires again; counting that as wrong fails function.
     - serious
     - A 20% or 2x step accepts one to floor(contrast/10) events of the right polarity and none of the other;
       steps are spaced by at least five slow time constants plus the hold.
     - steps bench at 10 pA; extractor tests of the step judge.
   * - 9
     - Power-up events come in pairs or not at all, and dropping only the first left an OFF event with no reset
       before it, read as about 0 points. One such sample raises the sigma from 0.85 to 2.7 points. One supply
       ramp also resolves the latch the same way every time.
     - serious
     - Events during settling are ignored, each ramp is primed with a forced OFF and ON event, and the extractor
       fails on an event with no measured reset before it. The startup bench forces each latch state.
     - ramps bench and extractor tests; startup row at reset_init 0 and 1.
   * - 10
     - The latency budget left out the comparator input gates, about 114 fF, so the amplifier's time constant
       was 35 to 42 us at 70 C with a 5 nA tail, missing the 20 us stretch row.
     - minor
     - A 10 nA tail, with latency budgeted at 70 C with the gate loads.
     - latency_on_2x and latency_off_2x and their stretch rows.

Review of the first cut
-----------------------

The first cut was rerun outside CI at six crossings of the specification's ranges, and its netlists and waveforms
were read. Two crossings became corners: fs at 1.62 V and 0 C, and ff at 1.62 V and 70 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A 20% step is missed at fs, 1.62 V, 0 C and 10 pA. The +20% step fires late, the hold ends while the
       photoreceptor is still settling, and the stored level is about 2.4 points short, so the return step needs
       about 19.3 points against an OFF threshold of 16.9.
     - serious
     - A hold of 210 to 285 us over the corners (ib_refr 0.2 nA) against the slow pole at 10 pA, chosen over a
       smaller Cc (noise and overshoot) and a lower centre; the window recentred to 53 mV.
     - function at fs_1v62_0c (steps bench at 10 pA, 100 pA and 1 nA).
   * - 12
     - Fixed window voltages give thresholds from 11.4 to 16.9 points over corners and crossings, and ON sits 1.5
       to 2.6 points below OFF at the hot corners.
     - serious
     - The ON/OFF difference came from the amplifier's offset in reset (its output nfet at 0.9 V drain against
       its diode's 0.4 V), removed with a 4% narrower output nfet. A W/L 1 feedback nfet keeps the slope within
       4.4% from 10 pA to 1 nA. The switch now opens slowly, so its release step hardly depends on the supply.
       ON and OFF now differ by at most 0.4 points at 1 nA and 1.0 point at 10 pA (ss_1v62_0c), and every mean
       lies between 11.5 and 15.3 points on the extracted core (CI run).
     - threshold_on and threshold_off at all five corners, fs_1v62_0c and ff_1v62_70c among them.
   * - 13
     - Latency is set by the comparators. At 1 nA and tt vdiff crosses von about 8 us after a 2x step and the ON
       output rises about 16 us later, 25 us in all against the 20 us stretch.
     - moderate
     - Comparator tails from 2 nA to 10 nA (1:10 master), 16 um2 input pair kept.
     - latency_on_2x and latency_off_2x and their stretch rows, on the extracted core.
   * - 14
     - The function rows see the nominal pixel only. With a mean of 16.9 points and a sigma of 1 point, a pixel
       1.3 sigma high misses a +20% step at fs, 1.62 V, 0 C.
     - moderate
     - The model predicts the share of an array that misses a 20% step or fires on a 5% step at each corner,
       from its mean thresholds at 10 pA, 100 pA and 1 nA and its sigma. The largest is 0.002% (missing, at
       fs_1v62_0c); no corner fires on a 5% step.
     - model bench (share_missing_20_percent, share_firing_5_percent) and the datasheet.
   * - 15
     - The hold sets the refractory period, the event pulse width and the highest event rate, and none of them is
       documented.
     - minor
     - The datasheet states the hold and the highest event rate against ib_refr and corner.
     - ``make curves`` and the datasheet.

Review of the plan for the drawn core
-------------------------------------

The plan for the drawn core and the model was read against the specification and the lock, looking for faults
between the parts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Once the core has its layout key, a circuit fault written into cells/core.spice, ota, caparray or
       comparator reaches no simulation, and a fault that stops every event crashes the post script instead of
       failing a row.
     - serious
     - Circuit faults go into the blocks that stay schematic, or patch the layout script and the schematic
       together, and each must fail a row through its figure.
     - the faults check of signoff/ibazo.toml: Cc returned to vss (photoreceptor_stability), the photoreceptor
       load's W and L swapped (static_power), the hold detector one inverter short (startup). Cc on vss also
       moves the model's noise: at tt the spectrum at vpr integrates to 1.15 mV against 0.53 mV, so the model's
       noise at vdiff goes from 6.0 to 13.0 mV and its noise event rate from 1.2e-10 to 72 events/s a pixel
       (the model bench's block runs at tt on a patched copy; the model bench itself stops there, because the
       noise deck's single-pole check of the shot noise fails, 0.48 mV against 0.26 mV).
   * - 17
     - With the layout key, ``make sim`` needs build/gds/core.gds, which is never committed, so it fails in a
       fresh clone.
     - moderate
     - build/gds/core.gds is a file target of layout/core.py and a prerequisite of sim, mc, extract and check.
     - ``make sim CORNER=tt`` in a fresh clone.
   * - 18
     - A signed model error fails whenever the model reads low, because a figure that meets a lone max only by
       being negative fails.
     - moderate
     - The model bench prints the largest absolute difference under the row's name.
     - model_error_on and model_error_off; the signed differences are printed as difference_on_* and
       difference_off_*.
   * - 19
     - Threshold sigma was judged at three of five corners.
     - moderate
     - The four sigma rows run at all five corners.
     - threshold_sigma_on, threshold_sigma_off and their stretch rows.
   * - 20
     - The datasheet's inputs do not hold its curves, and build/signoff/* also matches the folders of
       ``signoff sim``.
     - moderate
     - The datasheet reads only the sign-off runs' folders and a recorded ``make curves`` sweep.
     - ``make datasheet`` after ``make check`` and ``make curves``.
   * - 21
     - The core's own configuration would simulate at ngspice's default options, and reltol 1e-3 is about 0.9 mV
       on vdiff.
     - minor
     - signoff/core.toml repeats the spice options of signoff/ibazo.toml.
     - core_stability.
   * - 22
     - 10 fA on va for 30 ms drifts vdiff by 8.7 mV, not 4 mV, about 1.8 points at 70 C.
     - minor
     - Figure corrected. Net leakage on va stays under 10 fA with equal n and p diffusions, drawn and extracted.
     - idle_events on the extracted core.
   * - 23
     - Fifteen C1 units cannot be point-symmetric on an even 4 x 4 grid.
     - minor
     - The C1 centroid lies within 1/15 pitch of the array's centre.
     - LVS, and the sigma rows on the extracted core.

Review of the built specification
---------------------------------

The built specification was rerun outside CI: the whole CI in a fresh clone with an empty HOME, the same clone with
the system's own python3 first on PATH, the step set under mismatch at fs_1v62_0c and 100 pA, seeded random walks
of ln photocurrent at the five corners, and a 100-sample mismatch run on a fresh seed at fs_1v62_0c.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - With Debian's python3 (externally managed) first on PATH, ``bash .ci/run`` stopped at its first pip
       install with "error: externally-managed-environment".
     - serious
     - numpy, scipy, matplotlib, pytest and klayout go into a virtual environment under build/venv, which runs
       every Python step of the Makefile, the benches' post scripts and the model bench.
     - ``bash .ci/run`` in a fresh clone with an empty HOME, once with /usr/bin first on PATH.
   * - 25
     - The locked sigma rows named no corners, so their samples ran at tt alone, and the project carried four
       duplicate rows at the five corners.
     - moderate
     - The lock names the five corners on its four sigma rows; the duplicates are gone.
     - threshold_sigma_on, threshold_sigma_off and their stretch rows.
   * - 26
     - The model's ON sigma ran 7 to 11% under the 30-sample figure at every corner, and a 100-sample run at
       fs_1v62_0c gave 1.09 ON and 1.04 OFF against the model's 0.94 and 0.94, so the model's share of an array
       that misses a 20% step was about 20 times optimistic there.
     - moderate
     - The model takes each sample's threshold from the threshold equation with that sample's reset level, trip
       points and slope, so that the covariance of the offsets counts, over 100 samples drawn as the pixel's are
       (``-D model_seed``).
     - 100-sample pixel runs against the model at tt and fs_1v62_0c, on seeds 1 to 100 and on fresh seed 101,
       outside CI (design notes, section Model). On the design as it stands (seeds 1 to 100) the model is within
       2% for ON at tt and within 1% at fs_1v62_0c once the ramps bench's first ON event is left out (4% under
       with it: that event follows the prime's edge too closely, a fault of the bench that is still open). For
       OFF it is 6% under at tt and 5% under at fs_1v62_0c, so the 5% asked for is not quite met.

Review of the plan for the array
--------------------------------

The plan for the refractory mode, the shared bias generator, the array and the tile was read against the cells
as built, by hand calculation. Findings 27 and 28 are covered in part by the shared bias generator and its
benches, and in full only once the array bench is built; findings 29 and 31 are covered by work that is planned
and not built yet. The last column names the bench or check that covers each one or is to cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - While the switch is open, vdiff follows vref with the noise gain 1 + (C1 + Cp)/C2, about 16, so 0.26 mV
       on vref is one point at tt. A vref taken from vdd/2 turns a 6.5 mV supply move into about 13 points in
       every armed pixel.
     - serious
     - vref is held against vss and never derived from vdd. Each line has a budget between resets (vref and
       vb_pr 0.05 mV, vb_sf 0.1 mV, von and voff 1 mV).
     - vref in cells/biasgen.spice comes from PTAT units through res_high_po on an nfet diode, all on vss.
       biasgen_stability prints each line's move on a 20 mV supply step with 1 us edges on the array's load
       (sign-off run of `make check`, README section Shared bias generator): vref and vb_pr exceed their
       0.05 mV budget (0.06 to 0.13 mV), the nfet lines and the windows are within theirs. The array bench's
       supply steps at 10 pA and 100 pA (function_array) are not built yet.
   * - 28
     - A generator loaded with one row and four pixels settles 10 to 100 times faster than on the whole array,
       whose comparator tails put nanofarads on vb_cmp, so start-up and flash recovery would pass on the bench
       and fail in the product.
     - serious
     - Every line is loaded with the 128 x 128 array. The reference runs near 100 nA with window currents near a
       tenth of it, and the flash case adds the kick of the rest of the array.
     - biasgen_startup (ramps of 1 us and 10 ms) and biasgen_stability (a charge kick on each line) at every
       corner, with every line on the 128 x 128 array's load of benches/array_lines.spice, measured from the
       cells (sign-off run of `make check`, README section Shared bias generator). function_array, with the
       flash's kick of the rest of the array, is not built yet.
   * - 29
     - With gate-voltage biasing every pixel current follows the rail drop. On thin rails the mid-row drop is
       about 10 mV, 0.77 of every bias current, and the reset and comparator slow by 30%.
     - moderate
     - The worst-pixel rail drop is budgeted at 2 mV, with the rails fed from both ends.
     - Planned: the array bench's rail model with its pixels at the worst place (function_array). Not built
       yet.
   * - 30
     - Neither proposed route to a short refractory period works. With 2 x 2 um units C2 is about 9.5 fF, the
       release step 3.7 times larger and the reset noise three times larger, and a follower boost stores vsf
       U_T ln(boost) low and needs 29 us to settle back.
     - moderate
     - The hold scales with ib_refr and the release takes half of it, so that at the table's top (4 nA) the
       release runs at about 5 us/V and the period is 17 to 21 us. At the settings of 2 and 4 nA the amplifier's
       tail is doubled (ib_amp 4 nA, finding 33), so that it settles from the switch's closing within the short
       hold. One return step at 10 pA and ss_1v62_0c was missed while the prime left the pixel away from its reset
       level; with the prime of finding 34 function_short_refractory is met at every corner.
     - refractory bench (refractory_short, refractory_long); ramps and steps at the largest ib_refr at every
       corner (threshold_on_short, threshold_off_short, function_short_refractory), printing the residue;
       ``make curves`` for the whole table.
   * - 31
     - The drawn core alone is 5916 um2 at about 11% gate density, larger than a 60 x 60 um tile.
     - moderate
     - A floorplan with an area budget for each block comes first, with the MIM capacitors over the OTAs, about
       18% gate density and a target of 80 x 80 um.
     - Planned: DRC and LVS of a 2 x 2 array of drawn tiles, with the area printed, and the array bench's lines
       from the pitch reached. Not built yet.

Review of the refractory mode
-----------------------------

The refractory mode and the emulator card were rerun outside the project: the whole CI in a fresh clone, seeded
random walks of ln photocurrent at the default and the shortest setting at every corner, the step set under mismatch
at fs_1v62_0c and 100 pA at both settings, a 100-sample ramps run at fs_1v62_0c, and an ideal DVS model fed the
card's own figures on the walks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The card's refractory period ran to rst below 0.3 V, but the pixel takes its new reset level when the switch
       stops conducting, part way down the slow release (about 80% of that time). An ideal DVS model fed the
       card's figures fired about 6% fewer events than the transistors, and its matched events came a median of
       about 130 us late.
     - moderate
     - The refractory bench also prints capture_us, the time from each event until vdiff leaves va, and the card
       takes it for --refractory_period and --refractory_period_ns. The rows refractory_short and refractory_long
       keep their definition.
     - tests/test_extract.py (capture time on a known record), tests/test_card.py (the card takes capture_us and
       not refractory_us); the project's row capture_default at every corner; ``make curves`` for the table.
   * - 33
     - ib_amp was doubled to 4 nA at every setting for the shortest one, so the default paid 39 nW (180.3 against
       141.5 nW at tt).
     - moderate
     - ib_amp is a setting of the mode: 2 nA at the default and up to ib_refr 1 nA, 4 nA at 2 and 4 nA. The mode
       rows name it.
     - static_power at tt; the mode rows (refractory_short, function_short_refractory, threshold_on_short,
       threshold_off_short) at ib_amp 4 nA.
   * - 34
     - The prime's ON event fires part way up its edge. Where its reset ends before the edge and the photoreceptor
       have settled, the rest of the edge stays on the pixel: the first judged ON threshold read up to 2 points low
       in 12 to 14 of 100 samples at fs_1v62_0c, and at the shortest setting one of 60 step-set samples started
       11 points towards ON and gave 3 wrong responses.
     - serious
     - benches/prime.spice draws ib_refr down to 5 pA from shortly before each prime edge until the edge and
       the photoreceptor have settled, so that the prime's reset is held; ib_refr then ends it within one period
       of the setting under test.
     - A 100-sample ramps run at fs_1v62_0c with the first and later ON thresholds side by side, and a 60-sample
       step-set run at the shortest setting at fs_1v62_0c, outside CI (design notes, section Pixel and benches);
       function_short_refractory at every corner.
   * - 35
     - ibazo/card.py took the datasheet's readers of the sign-off run and ibazo/datasheet.py took the card, so
       neither could change without the other.
     - minor
     - ibazo/signoff_run.py reads a sign-off run folder, and the card and the datasheet import it.
     - tests/test_imports.py fails on any import cycle in the package.
