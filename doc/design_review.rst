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
     - ramps and steps benches (residue figures); model rows once the model exists.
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
