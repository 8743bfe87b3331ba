# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures are from the
schematic, in the block or pixel runs named.

## Photoreceptor

**Overshoot and noise with a wide gain stage.** With the gain-stage nfet at 2/8 and 4/8 um, the 1 nA step gave
11% and 20% overshoot at ff_1v98_70c and the noise at vpr rose to 0.71 and 0.76 mV. The gate capacitance on pd
lowers the damping and raises the noise gain. A 1/4 um device gives 3.3% and 0.65 mV there (stability and noise
benches).

**Slope rising with light.** With the feedback nfet at W/L 1/8 it left weak inversion towards 1 nA, and the slope
at vsf rose 10% from 10 pA to 1 nA. With the 1/T of the slope, the thresholds then spread by 1.35 over corners and
photocurrents, equal to the 11 to 15 point target. At W/L 1 (4/4 um) the rise is 4.4% and the spread 1.29. At
70 C its larger source diffusion on pd leaks and takes 4% off the slope at 10 pA.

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

**ON below OFF at 1.62 V and at the hot corners.** After each reset vdiff started 2 to 4.7 mV below vref, so ON
fired early and OFF late (ff_1v62_70c at 10 pA: 11.4 against 14.0 points). The comparators tripped alike, 1.55 mV
inside each window, and drift between events was 0.01 mV/ms. The cause was the amplifier's offset in reset. Its
output nfet sits at 0.9 V drain against its diode's 0.4 V and carried about 4% more current, which gave -1.6 to
-2.0 mV at every corner. The switch's release step adds -1.1 to -1.8 mV at 1.62 V and +0.3 to +0.8 mV at 1.8 and
1.98 V, because the nfet's channel charge grows with vdd and the pfet's does not. The output nfet is now 4%
narrower (1.92 um), which brings the offset within 0.15 mV at every corner. Other pfet widths, half- and
full-size dummy switches and vref = vdd/2 were tried for the switch step and did not remove its supply
dependence (block runs at each corner).

**Comparator latency.** With 2 nA tails the branch that the 60 mV overdrive starves at rest carried about 0.3 nA,
and turning the mirrors round took about 15 us of the 25 us latency at 1 nA. The attempts, on the schematic at the
worst corner: 5 nA tails gave 17.9 us at 115 nW; 10 nA tails 14.0 us at 140 nW with sigma 0.86/0.84 (tt) and
0.95/0.90 points (fs_1v62_0c); 10 nA with an 8 um2 input pair 12.6 us but sigma 1.00/0.94 and 1.10/1.01. The
comparators now have 10 nA tails from a 1:10 master and keep their 16 um2 input pair.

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

**Hold shorter than the photoreceptor's settling at 10 pA.** At fs_1v62_0c a +20% step at 10 pA fired after
183 us and the 110 us hold ended while the photoreceptor (slow pole about 140 us there) was still moving, so the
stored level was 2.4 points short and the return step was missed. The hold is now 210 to 285 us over the corners
(ib_refr 0.2 nA), which leaves 0.6 to 1.2 points unsettled after the step. A 20 fF Cc would halve the pole but
raised the noise at ff_1v98_70c from 0.63 to 0.77 mV and the overshoot from 3.0 to 8.9%, and a lower centre
alone would have pushed the hot 1 nA thresholds under 11 points.

**Release step that follows the supply.** With fast rst and rst_b edges the switch's release step was -1.6 mV at
fs_1v62_0c and -2.1 mV at ff_1v62_70c against +0.9 mV at ff_1v98_70c, because the nfet's channel charge grows with
vdd and the pfet's does not. ON then sat up to 1.9 points below OFF at 1.62 V on the extracted core. The release
is now slow: rst falls and rst_b rises through limiters of about 0.2 nA each, about 50 us/V, so that the
amplifier takes back the channel charge while the switch still conducts. The step is now -0.03 to +0.42 mV over
the corners (a spread of 0.58 mV against 2.98 mV, 1 nA, vdiff 300 us after the release in block runs). The closing
edge stays fast. The nfet and pfet no longer turn off together: their crossings are 2.6 to 6.2 us apart and the
pfet turns off last, and the 30-sample sigma at fs_1v62_0c did not change (1.39/1.31 before, 1.38/1.29 after).

**Precharged stack node on rst_b.** With the limiting pfet at the rail and the two-pfet NOR stack below it, the
stack node charged to vdd during an OFF reset and dumped onto rst_b at the release, a 0.6 V jump past the pfet's
turn-off, so the step depended on the event's polarity. rst_b is now pulled up by one pfet gated by active.

**Limiter source coupling into the bias.** A w=4 l=8 limiter next to its output had its source jump by the full
supply at the release, and its gate capacitance pulled the slow bias node, so rst_b lagged rst by 40 to 60 us and
the step reached -7 mV. The limiters now sit on the rail side, small (l=2), with l=2 diodes of their own.

**Mirror ratios across bins.** A w=2 l=1.6 limiter on the w=2 l=8 hold master gave about 1.5 times its current
instead of 5, and a 0.84 um pfet limiter gave a slower edge than a 0.64 um one. The release bias mirrors only from
diodes of the same length, and every ratio was checked in simulation.

**Leakage of short pfets.** A 0.15 um pfet leaks about 30 nA per um at ff_1v98_70c, so every logic device is
0.25 um long or more.

## Refractory period

**Hold and release on one ratio.** With the release limiters at ib_refr 1:1, hold and release both scale as
1/ib_refr, and 2 nA gave 26.8 to 34.4 us from the event to rst below 0.3 V (hold 21 to 28 us, release about 6 us,
refractory bench at the five corners). A top setting short enough at the slowest corner would have run the release
faster than 5 us/V, where its step no longer stays flat. The release bias now takes half of ib_refr (a w=1 source
on the w=2 master), so that at 4 nA the release runs as it did at 2 nA while the hold halves: 17.0 to 21.2 us at
4 nA and 3371 to 5574 us at 20 pA. At the default 0.2 nA the period grew from about 300 to 370 us to 344 to 420 us,
and the ramps at tt and 10 pA read 13.13/13.74 points against 13.09/13.79 before.

**Amplifier still settling after a short hold.** At 4 nA the mean ON threshold of the ramps rose 1.5 to 3.3 points
over the default's (15.57 against 13.1 at tt and 10 pA) and single OFF thresholds spread from 9.2 to 17.9 points,
while the residue stayed near 1 mV. The switch closes in about 0.2 us and shares vdiff's charge with va, which
dips 24 mV and pulls vsf 20 mV down through C1. The amplifier (10 nA tail) needs about 5 us to bring va back, and
the follower, whose 1 nA sink pulls down slowly, ends 3.5 mV high. After a 12 us hold the amplifier's inner nodes
are still moving when the switch opens, and va creeps 0.6 mV over the next 40 us, which moves vdiff about 10 mV
away from von. After the 21 to 28 us hold of 2 nA the ON thresholds were within 0.4 point of the default's. Runs
with larger constant biases (tt, 10 pA, 4 nA, scratch decks) show where it settles: ib_amp at 10 nA gave
13.31/13.53 points and ib_sf at 5 nA 12.99/13.86, while 5 pF on the amplifier's bias line gave 15.82/12.91.
Three attempts within the reset block and the switch's drive failed:

- Closing edges clamped near the switch's threshold (an nfet follower lifts rst to about 1.2 V and a pfet pulls
  rst_b to about 0.7 V at once, the rest at the release's rate): the switch still turned on within about 0.5 us,
  va still dipped 20 mV, and ON read 16.2 points.
- A tail boost of the amplifier in reset, 40 more tail units (five times the tail) switched by rst: the boost
  faded while the switch opened, and the ramps bench saw ON events after the contrast fell.
- The same boost switched by the latches, so that it ends as the release starts: the amplifier's reset level moves
  with its tail current, and the thresholds read 7.9 (ON) and 21.4 (OFF) points.

With the release at half of ib_refr alone, the steps bench at 4 nA gave 4 wrong responses at tt and 10 pA, 2 and 3
at ss_1v62_0c at 10 pA and 100 pA and 3 at ff_1v62_70c at 10 pA: the prime left the pixel up to 9.5 points from
its reset level, since ON ran high, so the first 5% step fired and later steps started from the wrong level.

**Amplifier tail doubled.** ib_amp is now 4 nA, a 20 nA tail, at every setting. With the amplifier's other two
branches that costs 39 nW: the static power at tt is 180.3 nW against 141.5 before (limit 220). At 4 nA of
ib_refr the ramps' means are 12.1 to 15.5 points ON and 11.7 to 15.4 OFF over the corners at 10 pA, 100 pA and
1 nA, ON and OFF within 0.8 point of each other, and every step response is right except one (steps and ramps at
the five corners). At the default setting the 2x latency at 1 nA fell from 16.3 to 17.8 us to 12.6 to 14.0 us and
the threshold sigma did not move beyond the 30-sample error (`make check`).

**Return step at 10 pA and 0 C.** The one wrong response left was at ss_1v62_0c and 10 pA: the +20% step fired
early, because the 5% steps before it left the pixel 5 points towards ON, and the photoreceptor (time constant
above 100 us there) still rose 3.5 points after the switch opened 21 us later. The return step then moved vdiff
46.5 mV against the 53 mV window. At the crossings ss_1v98_0c and ff_1v98_0c the same case gave 2 wrong responses
each (`make crossings`). The row stayed in signoff/pending, since a 25 us period seemed unable to wait for that
photoreceptor. The cause was the prime: the step set started with the pixel away from its reset level. With the
settled prime (section Pixel and benches) every step response of the case is right at every corner (`signoff sim
signoff/ibazo.toml steps --corner ss_1v62_0c`, and `make check`), and the row is met.

**Amplifier current paid at every setting.** The doubled tail served only the short settings, while the default
paid its 39 nW (design review, finding 33). ib_amp is now a setting of the mode, 2 nA at the default, and the
static power at tt is 141.1 nW (`signoff sim signoff/ibazo.toml power --corner tt`). The 2 nA setting (35 to 42 us)
was run both ways at tt and fs_1v62_0c (ramps at 10 pA and 1 nA, `--at ib_refr=2e-9`). At tt every mean stayed
within 0.3 point of the default's with either ib_amp. At fs_1v62_0c, with ib_amp 2 nA, OFF read 15.60 and 15.07
points against the default's 14.83 and 14.10, 0.77 and 0.97 point above it, and with 4 nA 0.41 and 0.56. ON stayed
within 0.5 point with either. The settings of 2 and 4 nA therefore take ib_amp 4 nA, and the rest 2 nA. At the
default the 2x latency at 1 nA is back at 17.5 us at tt (13.8 us with the doubled tail).

**Refractory period against the pixel's dead time.** The card gave the time from an event to rst below 0.3 V, but
the pixel takes its new reset level when the switch stops conducting, part way down the slow release (design
review, finding 32). The refractory bench now prints capture_us. vdiff leaves va once the switch has stopped
conducting, and the line through its 1 mV and 2 mV departures after the release starts is taken back to where
vdiff sat on va. A first version took the plain 1 mV crossing, which depends on the ramp: on the ramps bench at tt
and the default (with va saved) it read 355 us at 1 nA and 439 us at 10 pA, longer than the 415 us to rst below
0.3 V, because a slow ramp needs up to 100 us to move vdiff by 1 mV. Taken back to va the same records read 330 us
at 1 nA, against 319.5 us on the refractory bench's fast ramp. At 10 pA, and at 4 nA on any slow ramp, the line
still followed the photoreceptor's or the amplifier's own settling, so only the refractory bench prints the figure.
There, at tt, the capture comes at 77% of the refractory period at the default (319.5 of 415 us), 73% at 4 nA
(15.4 of 21.1 us) and 79% at 20 pA (3216 of 4073 us). The card takes capture_us from the refractory bench at the
default setting (row capture_default).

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

**First ramp event short at 10 pA.** The prime's return edge (30 points in 0.2 ms) ran far faster than the
photoreceptor's slow pole at 10 pA (about 140 us), so the reset of the prime's ON event stored a level about
2 points short of the settled one, and the first judged ON event read low (ramps at tt and 10 pA: 11.65 points
against 13.26 for the others). The prime's edges now last 0.2 ms plus 20 slow time constants, and the ON events
read 12.88 to 13.17 points in the same run.

**Prime released before the photoreceptor settled.** The slower edges were not enough (design review, finding 34).
The prime's ON event still fires part way up its edge, and where its reset ended before the edge and the
photoreceptor had settled, the rest of the edge stayed on the pixel. At fs_1v62_0c and the default setting the
first judged ON threshold read up to 2 points low in 12 to 14 of 100 samples, and at the shortest setting one of
60 step-set samples started 11 points towards ON and gave 3 wrong responses. benches/prime.spice now draws ib_refr
down to 20 pA, the refractory table's smallest setting, from 0.2 ms before each prime edge until 0.1 ms plus ten
slow time constants after it, so that each prime event's reset is held until the photoreceptor has settled, and
the setting under test then ends it within one refractory period. The rest after each edge grew by 1.5 refractory
periods, and the edges, which no longer need to be slow, last 0.1 ms plus five slow time constants.

The first version drew ib_refr down to 5 pA. At ff_1v98_70c and 10 pA the ramps then read an ON threshold of
40.6 points: with 2.5 pA in the release limiters, rst_b was no longer held high against the logic's leakage,
the switch conducted while the pixel was idle, and vdiff was pulled back to va on the prime's ON edge without an
event (make check, threshold_on and model_error_on at ff_1v98_70c). At 20 pA the same run reads 12.23 points, and
the hold still outlasts the edge and the photoreceptor's settling at 10 pA, since the switch conducts for 2.57 ms
or more after an event at that setting (capture_us at 20 pA, shortest at fs_1v62_0c, `make curves`).

Two mismatch runs outside CI, on the extracted core at fs_1v62_0c and 100 pA, show the prime at work:

- The ramps at the default setting, 100 samples (`signoff sim signoff/ibazo.toml ramps --corner fs_1v62_0c --at
  iph=1e-10 --at ib_refr=2e-10 --at ib_amp=2e-9 --samples 100 -j 3`, seeds 1 to 100). The ON threshold sigma is
  1.02 points for each sample's first ON event, 0.98 for the mean of its later ON events and 1.01 for all of them,
  and 1.01 for OFF. The first ON event reads 0.34 points above the later ones (sigma 0.16, from -0.03 to +0.76),
  so no sample reads low. The later events are counted from resets that end on the moving ramp and the first from
  one that ends at rest, so the photoreceptor's lag behind the ramp counts in the first alone.
- The step set at the shortest setting (ib_refr 4 nA, ib_amp 4 nA), 60 samples (`signoff sim signoff/ibazo.toml
  steps --corner fs_1v62_0c --at iph=1e-10 --at ib_refr=4e-9 --at ib_amp=4e-9 --samples 60 -j 2`): no wrong
  response in any sample.

**Sigma compared across netlists.** The first drawn core read 1.1 to 1.4 points of threshold sigma against 0.8
to 0.9 on the schematic, with the same seeds. The kit draws one offset per transistor in netlist order, and the
extraction has 115 transistors in Magic's order against 63 in the schematic, so one seed gives unrelated samples on
the two, and two 30-sample sigmas of equal truth lie within 0.69 to 1.45 of each other (95%). Removing every
extracted coupling capacitor left the sigma unchanged, and 100-sample runs of the core alone gave the amplifier's
offset in reset as 2.29 mV extracted against 2.85 mV on the schematic. A real part of about 10% remains: the kit
scales each device's offset by 0.035 * 7 / w + 0.965, so splitting a 2 um device into two 1 um fingers raises its
offset by about 11%. Compare netlists with paired draws or 100 samples, not with one 30-sample pair.

**Steps inside the refractory time at 1 nA.** The steps bench spaced its steps by 0.4 ms plus 12 slow time
constants, set for the first cut's 110 us hold. With the 210 to 285 us hold and the slow release, a -20% step at
1 nA came 0.42 ms after the previous event's step, while the pixel was still in reset, and gave no event (ff at
1.98 V and 0 C with high passives, `make crossings`). The pixel behaved as designed, since an event in the hold
is lost. The steps are now 1 ms plus 12 slow time constants apart, and that crossing gives no wrong response.

**Latch state after the operating point.** The operating point can leave the reset latch between the rails. Every
pixel bench starts it cleared with an .ic, and the startup bench forces each state instead.

**Window centred too low.** The slope at vsf is about 1.15 U_T rather than U_T, and A_d is 14.1, so one point is
about 4.2 mV at vdiff at tt. The 49 mV window gave about 12 points at tt and 10 at ff_1v98_70c. It is recentred
to 60 mV on each side. The first cut's 60 mV gave up to 16.9 points at fs_1v62_0c. With the amplifier's offset
removed, the longer hold and the flatter slope, the window is now 53 mV on each side.

## Layout

**No room for C2's via2 at a 1.48 um gap.** C2 sits at a centre place with C1 on all eight sides, so at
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

**Metal2 spacing at the va stack.** The via stack onto the OTA's inverting-input bus drew a 370 nm metal2 pad over
the 320 nm bus, 115 nm from the inp bus. Stacks now draw pads only on the metals above the one they land on.

**Unenclosed via at the switch.** The va metal1 line began at the via's centre, so the via had no metal1 around it
on one side (via.4a, via.5a). The line now runs 160 nm past the via.

**Load on vdiff.** The first routing ran von and voff 20 um beside vdiff on metal2 (3.65 fF each), and the
comparator bias line (then ib_cmp, now vb_cmp) ran next to the vdiff riser (2.2 fF). The thresholds now come in
through the comparators' empty left part and the supply lines stand between vdiff and that line, which brought
vdiff from 37.2 to 33.5 fF.

**Rails tied by position.** The top-level wiring joined the amplifier's and the ON comparator's vdd rails with
one straight line, which held only while both blocks had the same height. A 2 um input pair in the comparator
left its well floating. Every vdd rail now lands on one metal3 riser.

## Model

**Comparator sweeps under HSPICE compatibility.** signoff runs every deck with `ngbehavior=hsa`. In that mode each
point of a dc sweep of von or voff against the extracted core needed gmin stepping, so a 601-point sweep took
15 s and one mismatch sample of the block runs 30 s (1 s without the mode). The trip points are now found by
bisecting each threshold source with 16 operating points, which gives the same trip to within 10 uV in about
0.5 s.

**Sample seeds in the header.** A `.option seed=` placed after signoff's header did not change the draw: three
seeds gave the same offsets, those of the header's own seed=1. The block runs write one header a sample with its seed and mismatch switch
set, as signoff's own sample runs do.

**Spread under the transistors.** The model's ON sigma read 7 to 11% under the 30-sample rows at every corner, and
a 100-sample run on a fresh seed at fs_1v62_0c gave 1.09/1.04 points against its 0.94/0.94 (design review,
finding 26). No term of the circuit was missing. The block decks instantiate the photoreceptor, follower and core
in the pixel's order, so block sample k draws the devices of pixel sample k: over 100 samples the reset level of
each block sample matched vdiff less vref before the releases of the ramps sample with the same seed to 0.08 mV
(sigma, correlation 0.999), and the model's threshold of each sample followed the transistors' with a correlation
of 0.99 (ON) and 0.98 (OFF) at tt and fs_1v62_0c. Three things made the gap:

- The model added the amplifier's and each comparator's offset in power, as independent terms. Over a finite set of
  samples two independent offsets still have a covariance, and the gap had one sign at every corner because the
  same draws recur at every corner: on seeds 1 to 30, those of the sigma rows, it raised the ON variance by 23%
  at tt. The model now takes each sample's threshold from the threshold equation with that sample's reset level,
  trip points and slope, as the ramps bench takes each transistor sample's, and adds only the kit's terms
  (injection step, C1/C2) in power. It takes 100 samples in place of 60.
- The draws themselves. A 100-sample sigma is known to about 7%, and seeds 1 to 100 draw a low amplifier offset:
  2.31 mV at fs_1v62_0c against 2.91, 2.81 and 2.65 mV for fresh seed 101, fresh seed 202 and seeds 101 to 200
  (the last two from the block operating points alone, through a scratch bench).
  Over those 400 samples the model gives 1.08/1.06 points at fs_1v62_0c, against 0.99/0.96 on seeds 1 to 100.
  The model's share of an array that misses a 20% step there is 0.005% on seeds 1 to 100 and 0.018% on the 400.
  `-D model_seed=N` draws the model's samples as `signoff sim ... --seed N` draws the pixel's, so that the two are
  compared on the same draws.
- The ramps bench's first ON event at fs_1v62_0c. The prime's ON event fires on the prime's rising edge, and there
  the hold is short enough that in 12 to 14 samples of 100 the release comes within about 25 us of the edge's end,
  while the photoreceptor still lags the edge. The first judged ON threshold then reads up to 2 points low. It
  raises the ON sigma of 100 samples by 8% there; at tt every release comes at least 60 us after the edge.

Checked and found small: the extracted core's 1 um fingers are already in the block runs, which simulate the
extraction that signoff hands them. The pixel's mV per point, fitted between resets, varied 0.2% (sigma) over the
samples, so the closed-loop gain's spread is about 0.03 point. The release step, read from the ramps records, spreads
0.24 mV after ON events and 0.54 mV after OFF events at tt (0.36 and 0.73 mV at fs_1v62_0c), against the kit
estimate of 0.25 and 0.30 mV; in the model it would raise the OFF sigma by 1 to 2%, and a release run for each sample
(a scratch deck with one OFF and one ON release) took 9 s, so the kit's estimate stays. Bisecting the comparators with vdiff at their own thresholds instead of the
reset level moved the trip points by under 0.01 mV.

Threshold sigma at 100 pA in points, 100 samples, extracted core. The pixel figures are `signoff sim
signoff/ibazo.toml ramps --corner C --at iph=1e-10 --samples 100 [--seed 101] -j 3` (`python3 -m ibazo.samples`,
and the same runs without each sample's first ON event), the model's `signoff sim signoff/ibazo.toml model_blocks
--corner C [-D model_seed=101] -j 1` and `python -m ibazo.budget --corner C --run FOLDER`. Seeds 1 to 100 are
signoff's default draw; fresh seed 101 is samples 1010001 to 1010100.

| Corner | Seeds | Pixel ON | Pixel ON, first event left out | Pixel OFF | Model ON | Model OFF |
|---|---|---|---|---|---|---|
| tt | 1 to 100 | 0.90 | 0.89 | 0.91 | 0.90 | 0.88 |
| tt | fresh seed 101 | 1.06 | 1.05 | 1.06 | 1.06 | 1.04 |
| fs_1v62_0c | 1 to 100 | 1.06 | 0.98 | 0.99 | 0.99 | 0.96 |
| fs_1v62_0c | fresh seed 101 | 1.26 | 1.17 | 1.16 | 1.16 | 1.14 |

These runs came before the release at half of ib_refr and the doubled amplifier tail (section Refractory period).
With both, seeds 1 to 100 give the pixel 0.92 (0.90 without the first ON event) and 0.94 points at tt and 1.04
(0.99) and 1.02 at fs_1v62_0c, against the model bench's 0.90/0.88 and 1.00/0.97 in `make check`. ON is within
5% at both corners once the first ON event is left out; OFF is 6% under at tt and 5% under at fs_1v62_0c, inside
the 7% to which 100 samples know a sigma, but not within the 5% asked for. The pixel figures are `signoff sim
signoff/ibazo.toml ramps --corner tt,fs_1v62_0c --at iph=1e-10 --samples 100 -j 4`, each sample's thresholds read
again from its record with the extractor.

With ib_amp back at 2 nA and the settled prime (section Pixel and benches), seeds 1 to 100 at fs_1v62_0c give the
pixel 1.01 points ON (1.02 for the first ON event, 0.98 for the later ones) and 1.01 OFF, against the model
bench's 0.99 and 0.96 in `make check` on the same design (commit 36265d8). ON is within 2% and OFF 4.5% under,
both within the 5% asked for at this corner. No 100-sample run of this design was made at tt.

## Below 10 pA

The function and threshold rows stop at 10 pA. `make curves` runs the ramps and steps down to 1 pA, and two
failures there are left open.

**A 20% return step is missed at 1 pA.** At ss_1v62_0c (one wrong response) and ff_1v98_70c (two), the +20% step
fires about 2 ms late, because the slow pole is 1.4 to 2 ms there, and the hold of about 0.3 ms ends while the
photoreceptor still settles. The reset stores a level short of the final one and the return step is missed, as in
finding 11 of the design review at 10 pA. A hold that follows the slow pole would cure it. With ib_amp at 2 nA and
the settled prime (`make curves` at commit 36265d8) the same miss also comes at tt (one, the +20% step firing
1.46 ms late) and ff_1v62_70c (two), and fs_1v62_0c has none. The prime holds its reset at 20 pA for 2.6 ms or
more, shorter than the slow pole's settling at 1 pA, so below about 3 pA the prime's reset can still end before
the photoreceptor has settled.

**Thresholds rise at 1 pA at the hot ff corners.** They reach 16.0 to 16.8 points at ff_1v98_70c and ff_1v62_70c,
against about 12.2 at 10 pA. About 0.5 pA flows into pd at ff and 70 C from the devices on pd, besides the bench's
42 fA of dark current, and it dilutes the contrast by 1 + I_leak/I_ph. An operating-point
sweep gave the slope of vpr as 39.5 mV per e-fold at 30 to 100 pA, 30.7 at 1 to 3 pA and 20.8 at 0.3 to 1 pA. It
sets the lowest usable photocurrent at the hot corners near 3 pA (13.2 to 13.9 points there).

## Shared bias generator

Figures in this section are from the schematic generator, in the block runs of its cells (plain ngspice and
`signoff sim` at each corner) unless a row is named.

**The prime's draw-back does not reach a shared line.** On the bench the prime holds each prime event by drawing
all of ib_refr but 20 pA out of the refractory master. On the generator the master sits behind a buffer that
holds the line, and in an array the line is every pixel's. The prime now raises a hold signal, which the bench
fixture turns into the same draw-back and the generator fixture into its refr_long input, which sets the
refractory division to 20 pA for every pixel. On the array's 1.34 nF load the line takes 208 to 233 us to fall to
twice its 20 pA level and 512 to 713 us to return within 10% of 0.2 nA (scratch deck of the line on its load),
inside the prime's 0.2 ms lead and its 1 ms rest after the hold; a faster switch lost master_refr at ff and 70 C.

**The generator's operating point.** The first generator bench held the supply from the operating point, so the
start-up circuit, which kicks only while the supply rises, did nothing. At tt the operating point failed, the
transient one found the reference off, and the ramps run did not end within signoff's 30 minutes (first `make
check` of the generator). Started together from a 0 V supply, the pixel stayed unbiased for a few hundred us, its
on and off swung rail to rail about 1000 times in 4 us (tt, 40 us after the start), and that run crawled too. A
guess for the reference's gates (.nodeset) let the operating point converge at tt only with the generator
behind a 0 V source, so it was dropped as fragile. The generator bench now starts the generator from its supply's
rise and powers the pixel 1.5 ms later, once the lines are up (2.5 min for both currents at tt). The oscillation of
an unbiased pixel is a hazard for the array's power-up, which the array bench must show.

**Cross-rail junctions set a bias's supply-step error.** A supply edge charges every junction between a node held
to one rail and the other rail. In the first PTAT a wide nfet cascode on ptat_p and a wide drain on master_pr
moved the masters by 0.3 to 0.9% during 1 us edges, although the DC sensitivity was 0.2%/V. The cascodes on such
nodes are now narrow and each master is held to its own rail by a MIM capacitor (1 pF on master_pr, 0.5 pF on the
1 to 2 nA masters); the peak is 0.04 to 0.09% and the settled move under 0.01%. master_refr has no hold, since it
would be slow at 20 pA, and still moves by 1.7 to 2.9% during the edge.

**A kit parameter check at ss.** nfet_01v8 and pfet_01v8 at w=0.42 l=20 fail BSIM4's check that Pclm is positive
at the ss corner, which stops the whole run. Those diodes are now 0.5 um wide.

**vref from one diode and a PTAT drop.** An nfet diode's Vgs plus a PTAT drop is flat over temperature only near
the threshold at 0 K, about 0.72 V for nfet_01v8, so at 0.9 V vref rises with temperature: 0.884 V at 0 C and
0.918 V at 70 C at tt (`make temperature`), 0.896 to 0.936 V over the five corners. The pixel's thresholds do not
depend on vref's level within this range, so it stays; a gain of about 1.25 on a flat 0.72 V would remove the
slope.

**Window copies at another drain voltage.** A PTAT copy whose drain sat above the reference mirror's cascoded
drain carried 4% (pfet) and 8% (nfet) more than I/10, and the windows were -56.7 and +54.8 mV at tt. Each window
copy is now cascoded by replicas of the PTAT's own cascode biases; the windows are within 0.42 mV of the
resistor string's and within 0.3 mV of U_T ln 8 x 0.833 at every corner.

**A level diode in the reference buffer.** A diode stacked on the mirror's diode, meant to put both pair drains
near the line, left the reference-side pair device 30 mV of drain voltage at fs_1v62_0c: vref read 34 mV high
and the windows collapsed to -10 and +20 mV. Without it the three reference lines share one offset of about
-3 mV, and the windows are unaffected.

**A reference buffer referred to vdd.** With an nfet pair and a pfet mirror, vref moved 0.3 mV on a 20 mV supply
step at tt, since the output followed the mirror's rail. A low-threshold pfet pair with its well on the tail and an
nfet mirror refers the output to vss.

**Full-size copies on ptat_p.** About 300 unit copies (77,000 um2 of gate) for the buffers' tails and helpers
slowed the PTAT's recovery after its start-up kick, and the slew helpers pumped the lines to 0.7 V (569% off on
vb_cmp at ss_1v62_0c). Tails and helper loads now copy a quarter of the unit's area; the copies that set a figure
(vref's current, the window currents, the cascode biases) stay at the unit.

**Slew helpers half on.** Narrow sense copies (w=0.5 against a w=4 diode) carried far less than their ratio, and
uncascoded copies balanced half way at 1.98 V, where the inverters after them drew 3 uA; a helper left half on
added about 5 mV of line offset. The senses now copy whole fingers of the mirror diode, are cascoded from the
pair's tail, and trip at 40% and 60% of the tail. A pfet follower could not pull vb_pr down past about 0.9 V at ss
with its body on vdd; an inverter and an nfet do.

**Pairs in moderate inversion.** On the array's nanofarad lines, pairs in moderate inversion settled at about half
the weak-inversion gm/C rate and missed the 1 ms start-up after the PTAT's overshoot. The pairs are now wide (W/L
4 to 12). On vb_pr the width trades start-up against the supply step: at w=8 the step moved vb_pr by 0.03 to 0.06
mV but the ss start-up was 11.7% off; at w=32 it is 9.3% off and the step 0.10 to 0.13 mV, above the 0.05 mV
budget (three widths tried: 8, 16 and 32). The start-up row is the locked one, so w=32 stays; the array bench
judges whether the step fires any pixel.

**vref's supply step.** With ideal PTAT currents the vref buffer keeps vref within 0.035 to 0.051 mV on a 20 mV
step; the PTAT's own current transient, which lasts a few hundred us, adds about 0.1 mV at ss_1v62_0c, so vref
moves 0.06 to 0.13 mV against its 0.05 mV budget (about 0.5 point at most). A 20 pF filter on the reference node
barely helped.

**Thresholds over temperature.** With bench sources the window is fixed at 53 mV while the photoreceptor's slope
follows U_T, so the thresholds fall as 1/T: at tt from 0 C to 70 C by 2.57 and 2.65 points (ON, 10 pA and 1 nA)
and 2.30 and 2.30 (OFF). On the generator the window follows U_T too, and the same runs move by +0.51, +0.07,
+0.64 and +0.17 points (`make temperature` at commit 580342c, extracted core). The rest at 10 pA is the leakage
onto pd at 70 C, which dilutes the contrast. At the five corners the generator's thresholds span 12.8 to 14.3
points against 11.5 to 15.2 on the bench.

## Planted faults

**A follower slip that no row saw.** The first candidate for the second circuit fault, one follower sink unit
drawn w=8 l=1 in place of w=1 l=8, raised static power only to 187.8 nW against the 220 nW limit: the short unit
carries about 26 nA, far from the 64 times its master that weak inversion would give. The fault now swaps W and L
of the photoreceptor load, which adds about 87 nA (297.4 nW at tt).

**Cc on vss stops the noise bench.** The noise bench checks the integrated shot noise against the single-pole
estimate for a 40 fF Cc from pd to vpr, so a slip in Cc's wiring stops the run (0.48 mV against 0.26 mV) rather
than moving noise_vpr. The fault with Cc on vss is therefore caught by photoreceptor_stability (27.0% at tt
and 1 nA, limit 20%).

## Flow

**CI on an externally managed python3.** With Debian's python3 first on PATH, `.ci/run` stopped at its first
`pip install` with "error: externally-managed-environment", because that interpreter refuses packages outside a
virtual environment (PEP 668). The packages now go into build/venv, made by `make packages` from whichever
python3 comes first, and every Python step runs from it: the Makefile's, the benches' post scripts and the model
bench (build/venv/bin/python in signoff/ibazo.toml). `.ci/run` installs python3-venv where the venv module or
ensurepip is missing.
