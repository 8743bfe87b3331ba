# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from the
schematic, in the block or pixel runs named.

## Photoreceptor

**Overshoot and noise with a wide gain stage.** With the gain-stage nfet at 2/8 and 4/8 um, the 1 nA step gave
11% and 20% overshoot at ff_1v98_70c and the noise at vpr rose to 0.71 and 0.76 mV. The gate capacitance on pd
lowers the damping and raises the noise gain. A 1/4 um device gives 3.3% and 0.65 mV there (stability and noise
benches).

## Core

**Latency with 32 um2 devices.** A 32 um2 input pair and mirrors gave 36 to 42 us from the vsf step to the
comparator output, because the comparator's mirror nodes are slow at 1 nA and the inverter gate added load.
Halving the areas and shrinking the inverter gave 21 to 22 us. The cost is comparator offset: 2.8 to 3.0 mV sigma
against the 2.5 mV budget (30-sample block run at tt).

**Injection with a minimum pfet switch.** With a minimum pfet, the nfet's overlap charge dominated and the
release step of vdiff was +3.2, +2.1 and +4.8 mV (tt, ss, ff). A 0.8 um pfet brings it to +0.9, +0.6 and +1.3 mV.

**Drift of va with equal diffusions.** With equal minimum diffusions on va, the n+ junction leaks 72 fA against
67 fA for the p+ at ff_1v98_70c, and vdiff drifted 4.7 mV in 30 ms. The two drain areas are now sized for equal
leakage, and the drift is 0.9 mV.

**Comparator inverter leakage.** With a 0.15 um pfet and its input 20 mV below vdd, each comparator inverter leaked
about 35 nA at ff_1v98_70c. A 0.35 um pfet removes it.

## Reset

**Polarity held as charge.** The first reset block held the polarity on 10 fF and built its latches from
0.5 nA loads. In the pixel, the operating point left its latch at 0.84 V, and the hold never started, so rst
stayed high for the whole run. It was replaced by static CMOS: one NOR set-reset latch for each polarity, set by
its raw input and cleared at the end of the hold, and a ramp restored through about 0.3 uA, so that the
end-of-hold pulse outlasts the clearing of the latches.

**Shared enable on the polarity flags.** A second version had one latch set by either raw input and two flag
latches enabled by its output. When the enable fell, the flag with no input sometimes set too, giving an ON and an
OFF event at once (ramps bench at 1 nA, tt). With one latch for each polarity, no node of the idle latch moves
while the other sets.

**Detector polarity.** Two inverters after the ramp held done high while the ramp was restored, so the latch
could never set. A third inverter fixes the sense.

**Leakage of short pfets.** A 0.15 um pfet leaks about 30 nA per um at ff_1v98_70c, so every logic device is
0.25 um long or more.

## Pixel and benches

**Latches flipped by the simulator.** Even with separate latches, a latch with no input active flipped within
one long time step in 22 of 90 mismatch samples of the ramps bench. The logic nodes hold about 1e-15 C, below
the default charge tolerance of 1e-14 C, and the idle keepers carry pA, below the default current tolerance, so
the step control did not watch them; trapezoidal integration also rang on the nodes between stacked devices.
The configuration now sets method=gear, chgtol=1e-16, trtol=1, reltol=1e-4, abstol=1e-14 and vntol=1e-7, and
the event benches limit the step to 1 us. The residue at tt moved from -1.8 to -0.7 mV with these settings, so
the default reltol was also too loose for the injection step.

**Event after the turn of a ramp.** The extractor first judged polarity by the direction of the ramp at the event.
An ON event whose threshold was crossed just before the top of the ramp arrives after the turn, so a correct
sample failed. Polarity is now judged by the sign of the contrast change since the last reset, and a synthetic
case with such a late event is among the extractor tests.

**Latch state after the operating point.** The operating point can leave the reset latch between the rails. Every
pixel bench starts it cleared with an .ic, and the startup bench forces each state instead.

**Window centred too low.** The slope at vsf is about 1.15 U_T rather than U_T, and A_d is 14.1, so one point is
about 4.2 mV at vdiff at tt. The 49 mV window gave about 12 points at tt and 10 at ff_1v98_70c. It is recentred
to 60 mV on each side.

## Layout

**No room for C2's via2 at the tool-notes gap.** C2 sits at a centre place with C1 on all eight sides, so at
1.48 um between capm edges its bottom plate could reach only 0.14 um past the capm before coming within 1.34 um
of a C1 unit (capm.11). A via2 needs about 1.75 um of gap there. Every unit now sits at a 5.8 um pitch (1.8 um
gap), which keeps the pitch uniform.

**Full met4 pads on the capacitors.** Magic does not take the capm as a shield between met3 and met4, so pads
0.15 um inside the capm were extracted as 33.7 fF from va to vsf and 5.2 fF to vss, about 40 fF of wiring on va.
The pads now cover only 3 x 3 via3, joined by fifteen 0.4 um straps, and va carries 21 fF (array alone,
`signoff extract` on a scratch configuration).

**C2 lighter than a C1 unit.** With one strap end, C2 was extracted with 0.66 fF of strap load against about
1.12 fF for each C1 unit, and C1/C2 came out 15.20. C2 now has two strap ends and a plate 0.45 um wide on every
side, which gives 0.99 fF against 1.10 fF and a ratio of 15.05.

**Width step in one diffusion.** The OTA's sink (1.92 um) and its diode (2 um) share one diffusion. Magic flagged
poly.7 where the step lay in the middle of a 290 nm source region, because the wider finger had less than 250 nm
of diffusion past its gate. Regions at a width step are now 330 nm, with the step 250 nm from the wider gate.

**Comparator output on the wrong net.** LVS placed the comparator's output label on another net, because the
label height in the middle zone summed four terms instead of averaging two. The formula was fixed in the inverter
and the switch.
