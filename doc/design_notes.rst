Design notes
============

Each failure we met while bringing up the first cut is kept here, with what
caused it and what we changed. Figures are from schematic simulations with
``signoff sim`` at the corner named, unless a note says otherwise.

Typical cutoff away from code 6
-------------------------------

The first tuning DAC used 2 um binary units with a base of r = 0.07 and did
not land the typical corner near code 6. We read the reference diode's
current per micron of width from the operating point (0.1225 uA/um) and
resized the base to 13 units of 2.8 um (r = 1/13). The ``tune`` run at tt then
chose code 6 at 4.06 MHz with a 6.8 % largest step.

OTA bench read an empty code
----------------------------

The OTA bench first looped over its three codes with a string variable, and
``alterparam`` received an empty value. The three codes are now written out,
and each figure is kept as a string across plots, because ``destroy all``
drops every vector of the plot that made it.

Buffer phase margin
-------------------

At tt the reference buffer had 29 degrees of phase margin and the output
buffer 45 degrees (``stability``). The second-stage pfet was 44/0.75 um, and
its gate capacitance at the first-stage output, together with the nulling
resistor, put a pole below the unity-gain frequency. The 50 uA second stage
also left the output pole low with the core's vref load.

A first try with a longer nulling resistor (about 13 kohm) and a larger
Miller capacitor made it worse (35 and 21 degrees), because the gate pole
moved down with the resistor. We then doubled the second-stage current to
100 uA, cut the pfet to 44/0.35 um (same W/L per unit current as the load, a
quarter of the gate area) and set the nulling resistor near 9 kohm. The
margins are now 64 and 80 degrees at tt, and at least 57.7 degrees at every
corner. The supply current at tt rose from 365 uA to 465 uA, within the
600 uA limit.

Second harmonic from the OTA mirrors
------------------------------------

At tt the filter gave -36.2 dBc of THD at 100 mVpp, nearly all second
harmonic. Below the cutoff OTA1 and OTA2 see equal and opposite differential
inputs at the same common mode, so odd terms of the OTA's transfer cancel but
an even term doubles. A DC sweep of one OTA showed an even term of
5.2e-5 A/V^2 in its differential transfer.

The cause was the mirror output devices, which sat 10 to 25 mV above their
VDSsat (``make margins``), while the level-shifted inputs had about 65 mV.
The pfet mirror ratio fell by 11 % over +-40 mV of input, and the B path's
extra nfet mirror compressed by a different amount. We lowered the pfet
cascode gate (XCPD l 4 to 5 um), raised the nfet cascode gate (XCND l 10 to
18 um) and doubled the nfet level shifter (XSN w 40 to 80 um) to lift the
nfet mirror's input VDS. The even term fell to 4.4e-6 A/V^2 and THD at tt to
-42.2 dBc.

The price is paid elsewhere. The OTA's phase lag at 4 MHz rose from 8.6 to
9.6 degrees (the shifter's gate capacitance loads the nfet mirror), and the
systematic output offset grew to about -0.24 uA. Four times the shifter width
gave the lowest even term but 11.5 degrees of lag, so we kept twice.

Degenerating the nfet mirror
----------------------------

To cut the OTA's random offset (1.5 mV sigma at tt, against a 0.45 mV budget
per OTA) we tried 0.1 V of res_high_po degeneration under the nfet mirror, as
the pfet mirrors have. The drop pushed the nfet mirror output into triode.
The systematic offset became 1.26 uA, the gain fell to 48.6 dB, and the random
offset did not improve (1.7 mV). We went back to the undegenerated mirror.
The random offset stays open on the pending list.

Headroom at sf_cold, high codes
-------------------------------

At sf_cold (slow pfet, 1.1 V, 0 C) the cutoff rose with the code up to code 8
and then fell, and at code 15 the filter collapsed (3.2 dB of DC gain, 0.4 MHz
cutoff). ``make margins CORNER=sf_cold CODE=15`` showed every OTA's pfet
mirror output 60 to 85 mV inside triode and the level-shifter sinks with
almost no VDS. At code 8 the mirror gate sat at 67 mV and the cascode gate at
35 mV. The 5/1 um mirror devices needed 0.89 V of VSG at 7 uA, and with 0.1 to
0.16 V of degeneration on top nothing was left of the 1.1 V supply.

We made the mirror devices 10/0.5 um (same gate area, so the same matching
and pole, but weak inversion and a lower VSG), cut the degeneration to 0.07 V
at 5 uA, and shortened the pfet cascode gate diode (XCPD l 5 to 2 um) so the
cascode gate follows the lower mirror. At sf_cold code 15 the mirror gate now
sits at 0.19 V and the mirror output has 0.11 V of VSD, and the cutoff rises
monotonically with the code at every corner.

Second harmonic at the corners
------------------------------

After the headroom change THD at tt was -33.9 dBc, again second harmonic. We
first balanced the OTA's systematic offset with the nfet cascode gate
(XCND l = 12 um), which gave -48.2 dBc at tt. The whole ``signoff run`` then
showed that this balance did not hold at the corners: THD -37.5 dBc at
ff_cold and -38.3 dBc at ss_hot, and at ss_hot the longer XCND pushed the
cascode-gate source XBC into triode, so the nfet cascode gate moved with the
supply and ``psrr_100k`` fell from 42.6 to 24.9 dB.

The output's DC level turned out to be a poor guide. In the filter the DC
offset of vo against vin stays under 2 mV, and most of the mean shift seen at
vout is rectified second harmonic plus the output buffer's own offset. The
measure that tracks THD is the even coefficient of one OTA's differential
transfer, taken from a DC sweep at each corner. It comes from mirror ratios
that change with the signal current. The pfet mirrors of the A and B paths
compress alike and cancel, but the extra nfet mirror of the B path does not.

The fix has three parts:

- The nfet mirror units went from 2/2 to 6/6 um, so their ratio stays flat
  over the signal current (and their mismatch falls).
- The bias sources from vbp (XBP, XBA, XBB, XBN, XBC) went from W/L = 1 to 4,
  which halves their overdrive and keeps XBC saturated at ss_hot.
- The B cascode's drain sits near 0.3 V and the A cascode's at 0.6 V, so the B
  pfet mirror copies about 1.6 % high at every corner. The nfet mirror output
  units are drawn 1.7 % narrower (5.9 um) to cancel it.

The even coefficient at code 8 is now below 1.2e-5 A/V^2 at every corner
(5.2e-5 in the first cut) and the systematic output offset is within 44 nA.
THD is -45.2 dBc at tt, -46.1 at ss_hot, -47.2 at fs_cold and -40.0 at
sf_cold. ff_cold stays at -35.9 dBc. There the search picks code 1, where the
even coefficient is 3.0e-5 A/V^2, so the low-current end of the range still
needs work. ``psrr_100k`` is 36.6 dB at ss_hot.

Phase lag from the 6/6 nfet mirror
----------------------------------

The 6/6 um nfet mirror loaded its own gate node with nine times the gate
capacitance. The ``ota`` bench showed 14 to 16 degrees of lag at 4 MHz (8.6
before), and the whole run showed ``peaking`` at 0.7 to 1.0 dB. We kept the
flat ratio with a smaller gate: the mirror units are now 2.5/2 um (W/L 1.25,
so the same overdrive as 6/6 at a fifth of the gate), and the output units
2.46/2 um for the same 1.6 % trim of the B path. The lag at code 8 fell to
8.7 to 10.1 degrees over the corners and THD improved at every corner
(``signoff run``: -48.4 dBc at tt, -50.2 at ss_hot, -45.3 at sf_cold, -47.8
at fs_cold). ff_cold rose from -35.9 to -39.7 dBc, still 0.3 dB short of the
limit. This is the third recorded attempt on ``thd`` at ff_cold; the row stays
on the pending list with -39.7 dBc, nearly all second harmonic (-40.3 dBc)
from the even term at the low codes that ff_cold picks.

Cutoff short at ss_hot
----------------------

With the new mirrors the typical cutoff needed code 10 and ss_hot reached
only 3.73 MHz at code 15. We cut the common capacitor unit from 20 to 19 um
square (10 % less capacitance, the C2:C1 count ratio unchanged). The tune
run now picks code 6 at tt (4.05 MHz) and code 14 at ss_hot (4.00 MHz), and
ff_cold still reaches down to 3.53 MHz at code 0.

Random offset of the OTA
------------------------

The OTA's input-referred offset with mismatch was about 1.5 mV sigma at tt
in the earlier cuts and is 2.2 mV with the 2.5/2 um nfet mirror
(``ota_offset_mismatch``), against 0.45 mV for each of the four OTAs. We stepped 1 mV into the gate of
each device of one OTA in turn and read the change in output current at tt.
Weighted by one over the square root of the gate area, the pfet mirror
devices and the undegenerated nfet mirror devices each give about a third of
the variance, the input pair about a tenth, and the shifter bias devices the
rest. Reaching 0.45 mV needs about ten times the mirror area, which puts the
mirror poles near 10 MHz and the OTA's phase lag at 4 MHz far past its
budget. The remedy belongs to the core's sizing (current, C1, C2 and mirror
area scaled together) and stays on the pending list. ``thd_mismatch`` fails
with it: 6 of 10 samples are above -40 dBc, the worst at -29.9 dBc.

Peaking under mismatch
----------------------

With C1:C2 at 7:16 units the OTA lag raised the effective Q to about 0.82.
``peaking`` held at every corner (0.38 dB at most), but ``peaking_mismatch``
reached 0.61 dB in 3 of 10 samples at tt. We cut C1 to 6 units, which lowers
Q by 7.4 %, and enlarged the common unit from 19 to 19.4 um square to bring
the cutoff back into the code range, because the lower Q also lowers the
-3 dB frequency against the natural frequency. A first try with a 19.75 um
unit left ss_hot at code 15 with no spare code. In the whole run the peaking
is now 0.10 dB at most over the corners and 0.26 dB at most over the
mismatch samples. tt picks code 6 (3.98 MHz), ss_hot code 14 (4.03 MHz) and
ff_cold code 2 (3.97 MHz).

Input OTAs moved in parallel
----------------------------

With OTA1 on (vin, vref) and OTA2 on (vref, vo), each OTA carried the whole
input as a differential signal, and the OTA's even term and random offset added
in the two instead of cancelling. THD stayed at -39.7 dBc at ff_cold after three
attempts, and 6 of 10 mismatch samples at tt were above -40 dBc. OTA1 and OTA2
now both take (vin, vo) and drive vx in parallel, so they see only the error
vin - vo, and C2 went from 16 to 33 units to keep Q. ``signoff sim ... thd``
on the schematic then gave -62 to -66 dBc at tt, ss_hot and ff_cold, -55.8 dBc
at fs_cold, and -63.9 dBc at worst over the ten samples at tt.

Supply ripple through the nfet cascode gate
-------------------------------------------

The ``ota`` bench now prints the OTA's supply sensitivity referred to its
input (AC on vdd, inputs at 0.6 V, output held). It read 4.0 mV/V at ss_hot and
4.1 mV/V at fs_cold against 2.5 mV/V. Probing the AC ripple on every inner node
at ss_hot showed the nfet cascode gate vcn carrying 52 % of the ripple and the
nfet mirror output xn 42 %. The cascode (nfet_01v8, 0.69 V of VGS at ss_hot,
with its body effect) needed vcn at 1.0 V, which left its pfet bias source XBC
0.1 V of VSD at 1.1 V, in triode, so vcn followed vdd and moved the nfet
mirror's output current.

Both the cascode XCASN and its gate diode XCND are now nfet_01v8_lvt, which
drops vcn to 0.80 to 0.91 V. The diode's length sets the mirror output's VDS
against its input's and with it the OTA's systematic offset (5.5 nA per mV).
We stepped it over 4, 6, 10, 11 and 12 um, and 10 um keeps the offset within
4 to 43 nA at code 8 over the corners. The sensitivity is now 0.17 to 0.38 mV/V
and ``psrr_100k`` of the whole filter rose from 32.1 to 49.5 dB at ss_hot.

Cutoff range after the rewiring
-------------------------------

Shortening the input pair from 2 to 1 um (see below) raised gm by 7 % and lost
the ff_cold search its spare code at the fast end (4.05 MHz at code 0). Rather
than spend more capacitor area we cut every DAC current to 0.8 of the
reference by making the reference diode and the two buffer-bias copies
1.25 times wider (the buffer currents are unchanged). With C1:C2 at 6:33 units
of 17.5 um the codes now span 3.59 to 7.33 MHz at ff_cold and 2.39 to 4.59 MHz
at ss_hot, Q is 0.726 to 0.752 on the schematic, and the supply current at tt
fell from 469 to 419 uA. The largest code step grew to 7.42 % at ff_cold,
because gm now follows the tail current more closely.

Pair VGS at fs_cold
-------------------

The input pair's VGS at the 0.6 V common mode is 0.51 V at fs_cold, where the
plan asks for at most 0.40 V so that the tail keeps 0.15 V at the trough of a
100 mVpp input. The pair runs in moderate inversion (gm/ID near 14), and the lvt
threshold at 0 C sets most of the VGS. Three attempts, all on the ``ota`` bench
at code 8:

- Length 2 to 1 and 0.5 um at 80 um: 0.517, 0.513 and 0.517 V. The lvt
  threshold rises at short length and takes back what W/L gives. We kept 1 um,
  which cut the OTA's phase lag at 4 MHz by 0.7 degrees.
- Width doubled to 160 um at 1 um: 0.491 V, with 1.2 degrees more lag from the
  drain capacitance on the mirror inputs. Not kept.
- Tail current cut to 0.8 (the DAC change above): 0.506 V.

Reaching 0.40 V needs roughly thirty times the W/L in weak inversion, so the row
stays open with 0.506 V. The case it guards is covered directly: THD at fs_cold
is -55.8 dBc, and -52.0 dBc at worst over ten mismatch samples there.

Large tones near the cutoff
---------------------------

``make large-signal`` records 100 mVpp tones at 1, 2, 4 and 8 MHz at tt. On
the extracted core the gain at 4 MHz is -6.5 dB instead of -3 dB and THD is
-25 dBc, and at 2 MHz THD is -22 dBc. At the cutoff vx swings by twice the input, because two input OTAs
drive it against one damping OTA, and OTA3 must also drive C2 with about 90 % of
its tail current.

We kept OTA4 at one tail. Doubling it would halve vx's swing and let C1:C2 go
to 12:17 units at the same Q and cutoff, but it takes a fifth OTA instance (an
own subcircuit is never given m), a quarter more core current, and breaks the
2 x 2 common-centroid quad of the layout. The specification's THD row is at
100 kHz, where vx swings by only about a thirtieth of the input, so the
compression near the cutoff is recorded and stated for the user instead.

Buffer compensation on the load side
------------------------------------

With plain Miller compensation the output buffer passed the supply to vout at
about GBW/f above the dominant pole, and ``psrr_1m`` was 29.5 dB at ss_hot. We
first split the mirror load's length, with both halves' gates on the mirror
diode and the capacitor on the middle node. The loop then crossed at 180 to
220 MHz with no phase margin. The middle node's impedance (about 1/170 uS) was
no lower than 1/gm of the weak-inversion pair, so the capacitor path turned
resistive above about 60 MHz, and because the shared gate follows vdd the
1 MHz rejection stayed at 33 to 35 dB.

The load is now a low-voltage pfet cascode whose gate is biased by a pfet
diode through an RC filter to vss (res_high_po and a MIM capacitor, corner near
350 kHz), so the compensation node is quiet above a few hundred kHz, and the
capacitor goes from vout to that node. The filter first used res_xhigh_po,
which loses its temperature coefficient in ngspice, and now uses a longer
res_high_po with a larger capacitor. At sf_cold the buffer's own rejection at
100 kHz then fell to 45.4 dB, because the 0.35 um second-stage device has so
little gain there that its gate must swing about 9 % more than vdd. At 0.6 um
long it rose to 54 dB, and a 17 um capacitor in place of 14 um won back the
phase margin. Adding a small direct Miller capacitor, a series resistor, or a
capacitor from the second-stage gate to vdd each gave back the 1 MHz
rejection or cost margin, so none is used. ``signoff sim ... stability`` now
gives at least 78 degrees at every corner, and ``psrr_1m`` is 38.2 dB at
ss_hot.

Power-down leakage when hot
---------------------------

``make crossings`` showed 1.22 uA with enable low at ff, 70 C and 1.1 V, and
1.35 uA at 1.3 V, against 1 uA. An operating-point listing with enable low
found the leak in the logic inverters of tune_dac: each one whose output is low
passed 0.2 uA through its off pfet_01v8_lvt (1/0.35 um). Lengthening the logic
nfets did nothing. With the logic pfets at 0.42/1 um the current is 0.38 uA at
ff, 70 C and 1.3 V, and that case is now its own row (``powerdown_hot``).

The next ``make crossings`` found 1.37 uA at fs, 70 C and 1.3 V. There the
OTAs leaked: with the tails off, the input pair still conducts into ns, and
each pfet cascode gate settles where its 0.42/2 um diode carries the leakage of
its nfet bias sink, so the 20/0.5 um cascode passes about 190 times that. An
nfet in tune_dac now holds itune at vss when disabled, which cut it to 0.90 uA
(0.26 uA at ff). Holding the cascode gates at vdd would need an enable port on
every OTA, so the case is kept as its own row (``powerdown_fs_hot``).

Q after extraction
------------------

The first floorplan of the core raised ``core_peaking`` at ff_cold from
0.13 dB on the schematic to 0.59 dB on the extracted core. Re-simulating the
extracted netlist with groups of its parasitic capacitors removed traced the
extra lag to the OTA mirror nodes (da, db, gpa, gpb, dn, gn). Placing the three
bypass MIMs beside their devices, away from the channel tracks, and keeping the
A and B mirror tracks apart brought it to 0.48 dB. What is left comes largely
with the bypass capacitors themselves, whose bottom plates put 14 to 17 fF on
gpa and gpb.

The whole filter on the extracted core then had Q from 0.77 to 0.80, so we
took C2 from 33 to 37 units and the unit from 17.5 to 16.8 um to hold the
cutoff range. ``signoff sim ... tune`` on the extracted core now gives Q from
0.72 to 0.75, codes spanning 2.28 to 4.45 MHz at ss_hot and 3.39 to 6.98 MHz
at ff_cold. ``core_peaking`` is 0.12 dB at ff_cold, with the bench's tail
current set to the DAC's code-8 output at tt (5.56 uA, which was 7.2 uA before
the DAC moved to 0.8 of the reference).

The core bench first loaded vo with a whole miller_buffer instance. A bench
cell with no layout makes signoff judge the row on the schematic, so the bench
now repeats only the buffer's input device as a source follower, and a test
holds it to the buffer's size.

Model cutoff low with the OTA characterised alone
-------------------------------------------------

The first model took gm and its phase at 4 MHz from ota_ls alone, and its
cutoff read 7.3 % below the transistors at tt (``signoff sim ... model``). The
same bench run with ``--schematic`` agreed to 3.3 %, so the gap came with the
layout. Driving each input of the extracted core with vx brought out as a port
showed 11.7 degrees of lag at 4 MHz and code 8 in the core against 8.9 degrees
for ota_ls alone, from the wiring at the mirror nodes that the note on Q after
extraction describes. The model bench now takes gm and its dynamics from the
OTAs in place in the drawn core, and the other terms from ota_ls alone. The
row ``ota_alone_vs_core`` holds the two gm values within 2 % at code 8.

One equivalent pole is not enough
---------------------------------

An equivalent pole through the phase at 4 MHz then left the model 3 % low at
code 0 and 2 % high at code 15, 4.3 % off at ss_hot. The in-place gm has more
lag than a pole below 4 MHz and less above it, because the degenerated pfet
mirrors add a pole-zero pair near the cutoff (3.5 and 3.8 MHz at tt, code 8),
which moves with the tail current. The model now carries that doublet and one
pole, fitted on the complex gm from 100 kHz to 13 MHz at codes 0, 8 and 15,
with each frequency following the tail current. A power law through the three
codes missed gm at code 8 by 1.4 %, so every law also has a curvature term and
passes through all three points.

Spurious operating point of the model filter
--------------------------------------------

The model OTA's output was first an ideal current source, and the model filter
found a DC solution with vo at -0.16 V at tt, where every tanh had saturated.
Fading the output current outside the OTA's compliance left a dead zone in
which gmin stepping stalled. Beyond its compliance edges (read from ota_ls
sourcing and sinking with 50 mV of drive) the model now turns on a conductance
of gm, and the filter deck sets vo and vout to 0.6 V as a nodeset. A first
clamp with an 80 mV edge leaked 0.75 uS of output conductance at 0.6 V, more
than the OTA's own, and pulled the cutoff 3.8 % low, so the edge is 10 mV. The
bench now also fails when an operating point is more than 0.1 V from 0.6 V.

Common mode reaching the output
-------------------------------

With the doublet the model still read 3.4 % low at fs_cold. Driving one input
of an OTA is a difference and half of it in common mode. In the extracted core
the inn path of OTA1 showed 2.2 degrees more lag than the inp path, because the
tail capacitance passes the common mode into both halves of the pair and the
one-mirror and two-mirror paths do not cancel it at high frequency. The model
now takes the differential gm as (Yp - Yn)/2 and the common-mode transfer as
Yp + Yn, a capacitance of 0.16 pF from the input common mode to the output at
tt. Its input capacitance is split the same way: 0.13 pF from each input to
vss as seen in common mode, and 0.15 pF between the inputs for the pair's
gate-source capacitance. The worst error over the five corners and codes 0, 8
and 15 went to 2.2 % (fs_cold).

The three notes below were made in copies of the project, one for each
attempt, and measured from inside each copy. The ``ota`` bench simulates the
schematic of ota_ls (``signoff sim signoff/biquad.toml ota --samples 0`` at
every corner, ``--corner tt --samples 10`` for the fixed seeds). ``tune`` and
``thd`` simulate the extracted core, redrawn with ``make layout`` in the copy,
and every redrawn core passed LVS. The fixed seeds stay with their devices on
the schematic, but Magic numbers the devices of a redrawn core anew, so a
change to the core meets the ten seeds in a new order on the extracted benches.

Attempts on the OTA's random offset
-----------------------------------

The row reads 0.90 mV over the ten fixed seeds, but the OTA's true spread is
more than twice that. With ``--samples 100`` the same bench gives 2.06 mV
sigma. We also stepped a 1 mV source in series with each gate of ota_ls at tt
and weighted each step by the kit's threshold mismatch, A/sqrt(WL) with A of
3.36, 5.46 and 10.9 mV um for nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. That
gives 2.18 mV, with these shares of the variance:

============================  ========
Devices                       Share
============================  ========
pfet mirrors (8 units)        62 %
input pair                    16 %
nfet mirror (4 units)         15 %
shifters, bias, cascodes      7 %
============================  ========

The same sensitivities, applied to the threshold draws of each fixed seed,
reproduce the ten measured offsets (correlation 0.97). In those ten draws
the groups happen to cancel. Taken alone over the ten seeds, the A mirror
outputs spread by 1.26 mV, the nfet mirror by 1.25 mV and the B mirror outputs
by 1.02 mV, and their sum only by 0.90 mV. A change that cuts one group
therefore can read worse on this row while the OTA gets better, as the first
attempt shows. Note that the draws stay with their devices when a size
changes, so the attempts below are compared on the same random numbers.

- pfet mirror units at four times the area, same W/L (XMAI, XMAO, XMBI, XMBO
  from 10/0.5 to 20/1 um). The ten seeds give 0.99 mV and 100 samples
  1.47 mV. The lag at 4 MHz rose to 12.1 to 14.0 degrees (14.0 at ss_hot,
  9.95 before), and the gain rose to 51.0 to 54.1 dB because the longer
  units have more output resistance. Not kept for the lag.
- pfet mirror units as pfet_01v8 instead of pfet_01v8_lvt, same size. The
  regular device has about half the threshold mismatch (5.86 mV um), but its
  threshold leaves no headroom at 1.1 V. At ss_hot and fs_cold gm at code 15
  falls to nothing, and at sf_cold the OTA fails at every code. The ten seeds
  give 1.50 mV at tt. Not kept.
- Degeneration resistors twice as long (XR*, l from 43 to 86 um, 0.14 V at
  5 uA). The ten seeds give 1.24 mV. gm at code 8 falls from 184 to 142 uS at
  tt, the gain to 42.0 dB at ss_hot and the gm ratio to 1.26 at sf_cold. We
  read this as the mirrors running out of room, as in the note on headroom at
  sf_cold, though we did not list the operating points. Not kept.
- pfet mirror at four times the area as above, and the nfet mirror units at
  four times the area (XNI 5/4 um, XNO 4.92/4 um, same W/L and the same 1.6 %
  trim). The ten seeds give 0.63 mV and 100 samples 1.29 mV. The lag is 14.7
  to 16.9 degrees, the gain 51.2 to 54.4 dB and the systematic offset 14 to
  35 nA. On the extracted core ``tune`` at tt picks 4.09 MHz with Q = 0.857
  and 0.47 dB of peaking, above the 0.78 of ``q_window``. Not kept.
- All of the above and the input pair and the shifters XSA and XSB at four
  times the area too (XINA, XINB 160/2 um, XSA, XSB 20/1 um). The ten seeds
  give 0.51 mV and 100 samples 1.05 mV, with 19.5 to 22.0 degrees of lag.
  The pair's VGS at fs_cold falls to 0.486 V. Not kept.

The row stays open. With the device shares above, 0.45 mV on the ten seeds
needs more than four times the area of every device of the OTA, and the lag
at 4 MHz grows with the mirror area.

Attempts on the output offset
-----------------------------

At DC, OTA3 holds vx at vref plus its own offset, and the two input OTAs and
OTA4 balance at vx, so vo - vin is the mean offset of OTA1 and OTA2 less half
the difference of OTA3 and OTA4. Its sigma is that of one OTA. The output
buffer adds its own. The gate-step method on the ``buffer`` bench gives
2.45 mV sigma for one miller_buffer at tt, 79 % of it from the mirror load
XM3A and XM4A (8/1 um pfet_01v8_lvt) and 21 % from the input pair.
``signoff sim signoff/biquad.toml tune --corner tt --samples 10`` gives
12.40 mV at 3 sigma for the base. From 2.1 mV for one OTA and 2.45 mV for the
buffer we would expect
3 sigma of about 9.7 mV, so the ten seeds read high here.

Note that on the extracted core the fixed seeds do not stay with their
devices. Magic numbers the devices anew whenever the layout changes, so each
redrawn core meets the same ten seeds in a new order. The 0.2 % trim of the
nfet mirror below, with no other effect on the core, moved this figure from
12.40 to 13.06 mV, and its ten samples do not correlate with the base's. Only
the buffer attempts, which leave the core's layout alone, are compared on the
same draws. The others must be read against their expected value.

- Output buffer input pair at four times the area, same W/L (XM1, XM2 from
  48/1 to 96/2 um). The predicted buffer sigma falls only to 2.21 mV, and
  ``stability`` shows -0.8 degrees of phase margin for the output buffer at
  ff_cold (78.1 before). Not run on ``tune``, not kept.
- Buffer mirror load at four times the area, same W/L (XM3A, XM4A 16/2 um).
  The output offset reads 10.80 mV. The phase margins stay at 80 degrees or
  more at every corner, the loop crossover falls from 37 to 59 MHz to 25 to
  35 MHz, and ``buffer_psrr_100k`` is 50.7 dB at ss_hot (50.8 before). At tt
  the filter picks 4.02 MHz with Q = 0.741. Not enough alone.
- The same load at sixteen times the area (32/4 um). 10.65 mV, with the
  crossover down to 17 to 23 MHz and one sample at Q = 0.785. Once the load is
  large, the OTAs set the spread.
- The OTA with both mirrors at four times the area (the fourth attempt of the
  previous section), with the core redrawn: 6.95 mV, but Q = 0.857 at tt. With
  the buffer load at 16/2 um as well, 5.39 mV and Q = 0.859.
- That OTA with C2 raised from 37 to 46 units and the common unit cut from
  16.8 to 16.25 um, which brings Q back (a first try with 50 units of 15.6 um
  overshot to Q = 0.677 at ss_hot). The output offset is 6.83 mV and Q is
  0.707 (ss_hot) to 0.749 (ff_cold), but the largest code step at fs_cold is
  8.03 % against 8 %, and the OTA keeps its 14.7 to 16.9 degrees of lag. Not
  kept.

The row stays open. It is met only with the larger OTA mirrors, and those
need a new capacitor ratio and a wider code range at the same time.

Attempts on the OTA targets at code 8
-------------------------------------

All on the ``ota`` bench at every corner, on the schematic.

Offset. The nfet mirror output units XNO1 and XNO2 from 2.46 to 2.465 um
(0.2 % wider) move the systematic offset from 43.6 to 70.5 nA to 20.5 to
47.6 nA (ff_cold 47.6), inside 50 nA at every corner. Gain and lag move by
less than 0.01 dB and 0.01 degrees, and the supply sensitivity is 0.12 to
0.28 mV/V (0.10 to 0.27 before). On the extracted core
``tune`` gives 4.013 MHz and Q = 0.740 at tt and 3.942 MHz and Q = 0.724 at
ss_hot (4.008, 0.740 and 3.938, 0.724 before), and ``thd`` at fs_cold
-56.95 dBc (-57.09 before). ``signoff run signoff/biquad.toml --only spec`` in
that copy passes 29 of 31 binding items, and the two that fail are the open
``pair_vgs`` (0.506 V) and ``ota_offset_mismatch`` (0.900 mV). Among the
stretch rows ``ota_offset`` is now met and ``output_offset`` reads 13.06 mV,
a new draw of its seeds as explained above. Proposed to keep, although its
margin at ff_cold is only 2.4 nA.

Phase lag. The nfet mirror shifter XSN was doubled to 80 um for the even term
when OTA1 and OTA2 were in series. Halving it to 40 um cuts the lag by 1.2
degrees (7.61 to 8.77, ss_hot 8.77) and moves the offset to -42 to -17 nA.
With XNO at 2.455 um the offset is -19 to +6 nA. At 20 um (XNO at 2.43 um) the
lag is 7.20 to 8.25 degrees and the offset -27 to +11 nA, and at 10 um the lag
still reads 8.12 degrees at ss_hot while the offset spreads over 67 nA. THD at
fs_cold on the extracted core is -56.40 dBc with 40 um and -56.11 dBc with
20 um (-57.09 before). Adding 20 fF to one inner node at a time at ss_hot
moves the lag by 0.06 (xn) to 0.36 degrees (gpa), with gpa, gpb, da and db
at 0.22 degrees or more, so the rest of the lag is spread over the pfet mirror
nodes. The 8 degree target stays open at ss_hot.

Gain. All three cascodes at 40/1 um (same W/L, from 20/0.5) raise the gain to
51.9 to 54.5 dB but cut gm at code 8 by 15 %. The pfet cascodes alone do the same. A shorter
cascode gate diode XCPD (1.5 and 1 um) cut gm further and a longer one
restored it, so the longer cascodes need more VSG and squeeze the pfet mirror
outputs. With XCPD at 3 um long the gain is 53.7 to 58.8 dB, gm is back
at 189 uS at tt, and the offset is 142 to 192 nA, which fits the B path no
longer copying high. With XNO back at 2.5 um (the trim is no longer needed) the offset
is -44 to +9 nA. The lag grows by 0.5 degrees (10.45 at ss_hot), the supply
sensitivity goes from 0.10 to 0.27 mV/V to 0.67 to 1.09 mV/V, and ``tune``
gives Q = 0.754 and a 7.76 % code step at tt. With XSN at 20 um as well the
lag is 7.57 to 8.75 degrees with 53.7 dB of gain at ss_hot, but the offset
needs another trim (-83 to -14 nA). Not kept, for the lag and the code step.

gm ratio. The input pair at 160/1 um (twice the width) brings the ratio at
sf_cold from 1.835 to 1.847 and the pair's VGS at fs_cold to 0.484 V, with
1.5 degrees more lag. The cascode change above gives 1.875, as gm at code 15
at sf_cold rises from 231 to 237 uS and gm at code 0 hardly moves. The 2.0 target stays
open.

Model collapse near the passband edge
-------------------------------------

The first tone sweep of the model (``make model-sweeps``) collapsed every
second cycle at fs_cold with a 2 MHz, 100 mVpp tone, with vx down at 0.09 V
against 0.36 V on the transistors. The model scaled the OTA's whole output
current by its gm factor against the mean of the two inputs, and at fs_cold
that factor falls to 0.04 at a 0.4 V mean. With a large difference the tail
node follows the higher input, so OTA4 kept its current while the model let it
fall, and the damping went. The common mode of the model now moves from the
mean towards the higher input as the difference grows past vlin, and the
factor is kept from going below zero. The 2 MHz gain at fs_cold then reads
0.48 dB against 0.35 dB on the transistors. At 1 MHz the model's THD still
reads 1.7 to 6.5 dB lower than the transistors' at every corner, which
doc/model_sweeps.rst states beside its tone sweep. The mirror paths' own large
signal dynamics are not in the model.

Stopband floor through the input pair's tail
--------------------------------------------

Swept to 1 GHz at the best code (``stopband`` bench, extracted core), the
filter kept only 38.4 dB of attenuation at tt between 50 MHz and 1 GHz, against
the own stopband row of 40 dB. vo sat at -40.7 dB at 50 MHz and fell slowly
after it, and vout had a bump near 100 MHz. We probed the core alone with an
ideal vref: vo read -40.6 dB at 30 MHz and -40.7 dB at 50 MHz, and the tail
node ns of OTA1 carried -8.7 dB of the input at 30 MHz. The pair's
gate-to-source capacitances make a divider through ns (vin on XINA, vo on
XINB), so in OTA1 and OTA2 vin reaches vo without passing the integrators. An
ideal 10 pF on the ns of OTA1 and OTA2 took vo down to -56 dB at 50 MHz, which
confirmed the path.

With ideal capacitors on the ns of all four OTAs, the whole filter's least
attenuation at tt went from 37.7 dB to 39.8, 41.6 and 43.1 dB for 0.5, 1 and
1.5 pF, and at ff_cold from 36.7 dB to 43.1 dB for 1.5 pF (schematic, output
buffer as it then was). The same capacitors on OTA3 and OTA4 cut the vx swing
that reaches vref through their tails, from -38 to -49 dB at 100 MHz at tt.
ota_ls now holds two 16 um MIM units (about 1 pF) from ns to vss, drawn beside
its bypass capacitors. ns carries only the common mode of the pair's inputs,
and that current reaches the output only through the difference between the A
and B mirror paths, so the response below the cutoff does not move (cutoff
3.98 MHz, Q 0.738 at tt). The core grew from 127,096 to 147,310 um². With the
output buffer below, the extracted filter keeps 43.5 dB at ff_cold and 47.1 dB
at tt, each at 50 MHz.

Gain margin of the output buffer
--------------------------------

Driven as a follower into 1.05 pF, the output buffer peaked by 5.3 dB near
100 MHz at tt (4.3 to 5.3 dB at every corner), which lifted the bump in vout's
stopband, while its phase margin read 80 to 91 degrees. Its loop gain
flattened near -1 dB from 40 to 100 MHz and crossed -180 degrees near 130 MHz,
a gain margin of 5.7 to 6.8 dB. The cascodes XM3B and XM4B carry the pair's
current, so their gm equals the pair's, and above gm/Cc (about 50 MHz) the loop
gain settles near gm(pair)/gm(cascode), about 1, until the poles of the second
stage's gate and the load. This is the failure of the first load-side
cascode (above), met again at a higher frequency. Three changes were tried on
the buffer alone at every corner:

1. A smaller XCC (12 and 9 um) raised the GBW, but the phase margin fell to 4
   to 57 degrees and the peaking grew to 8 to 24 dB.
2. The pair degenerated by a resistor from each source to the one tail. At
   13 kohm a side the gain margin reached 12 dB, but the GBW fell to 12 MHz,
   and the buffer's supply rejection at 100 kHz to 42.6 dB at ss_hot, under
   the own buffer_psrr_100k row of 46 dB.
3. Twice the first-stage current with the pair degenerated, so that the
   cascodes' gm doubles while the pair's stays near its old value: gain margin
   9.3 to 11.2 dB, phase margin 64.5 to 73.5 degrees, peaking at most 0.13 dB,
   and 47.4 dB of supply rejection at ss_hot. With both resistors returned to
   the one tail, the tail node fell to 50 mV at fs_cold.

We kept the third with split tails: XM5A and XM5B, one a side, and XRS
(about 10 kohm) between the two sources, which carries no DC, so the tails
keep 100 mV at fs_cold (92 mV before). The pair and the mirror load are twice
as wide. The price is 12.5 uA and noise, because each tail's noise and the
resistor's now reach the input as a difference: the buffer alone gives 114 uV
from 10 kHz to 10 MHz at tt (62 uV before), and the whole filter 130 uV (95 uV
before, limit 250 uV). On the extracted buffer (``buffer`` configuration) the
phase margin is 63.1 to 75.7 degrees and the gain margin 9.3 to 11.7 dB.

Well taps in the DAC's unit array
---------------------------------

The first drawing of tune_dac gave about 200 LU.3 errors in Magic (a pfet more
than 15 um from a well tap), because the array of 8 um long unit sources is
deeper than the guard ring reaches. An n-tap band now runs across the array
every four rows.

Length of a folded resistor
---------------------------

Magic reads each bend of a folded res_high_po about half a square short of
the drawn centre line, so a serpentine drawn to the cell's length extracts
short and LVS refuses it. The serpentine primitive draws the centre line w/2
longer for each bend, and XRF (300 um) and XRS (32 um) extract at their cell
lengths.

The reference buffer's ring
---------------------------

As a renamed copy of the output buffer, ref_buffer failed both of its own rows
at every corner with 88 to 96 degrees of phase margin: 5.0 to 6.0 dB of
closed-loop peaking from its input to vref, and 6.3 to 7.7 dB of gain margin
(``refbuf`` bench, schematic). The cause is the one of the output buffer
above. Above the cascode zero the loop gain stays near 0 dB, and the 100 uA
second stage and the two vref gates ring as a lightly damped pole pair near
150 MHz, which the zero hides from the phase margin.

A capacitor on vref alone, or a larger XCC alone, made it worse: 3 pF on vref
at 100 uA gave 28 degrees of phase margin and 10 dB of peaking, and XCC at
36 um gave 9.8 dB of peaking. Both lower the pole pair without damping it
while the loop gain stays near 0 dB. They work together with a small, fast
second stage at low current: XM6 at 2.4/0.35 um and a 15 uA sink, XCC at
38 um (2.9 pF, GBW near 7 MHz) and XCL, 5.8 pF from vref to vss (resized
below, after the crossings). A
2/0.35 um XM6 at 25 uA first pulled the first-stage output down to 0.20 V at
sf_cold, which put XM2 in triode and raised vref's impedance by about 24 dB at
4 MHz. XM6's current density now matches the mirror load's, which holds the
first-stage output within 17 to 53 mV of the load's gate at every corner.

The margin is sensitive to capacitance on the first-stage output: without XCL,
30 fF of wiring there takes the gain margin down to 9.8 dB. With XCL the
extraction holds 26 fF there and the worst gain margin is 15.1 dB (sf_cold).
On the extracted buffer the peaking is below 0 dB and the gain margin 15.1 to
18.7 dB at every corner. The ring near 120 MHz is gone from vref (-68.6 dB at
tt against -40.9 dB before), while vref now carries -33 dB of the input from
10 to 20 MHz, where its loop gain is low, and vo and vout move by less than
0.1 dB. The filter's supply current at tt fell from 432 to 359 uA. ref_buffer
keeps the old first stage with one tail and no degeneration, because its own
margin does not need them and they would add 12.5 uA and the resistor's noise.

Two traps of the bench: ngspice's ``meas ... at=1G`` fails at the last point
of the sweep ("out of interval"), so the bench reads the last sample, and a
vector made with ``let`` is gone once the next analysis starts, so each figure
is printed in the analysis that computes it.

Reference buffer hot at fs
--------------------------

``make crossings`` found the reference buffer at 36 degrees of phase margin on
the whole filter at fs, 70 °C and 1.3 V (``pm_ref_buffer``, extracted), and 59
to 66 degrees at ff hot, while the five sign-off corners gave at least 84
degrees. Its own bench read 46 degrees and 2.1 dB of peaking there. The 15 uA
second stage puts the output pole close to the 7 MHz crossover, and hot with
slow pfets its gm falls further. On the bench at the crossings, with the
26 fF that the extraction adds on the first-stage output emulated, a larger
XCC alone (52 um) brought the margin to 68 degrees, and half of XCL to 65
degrees, each at the cost of gain margin. We kept 22.5 uA in the second stage
(XM6 3.6/0.35 um at the same current density), XCC at 48 um and XCL at 4.6 pF.
On the extracted buffer the phase margin is now 67 degrees at fs hot and at
least 105 degrees at the five corners, the gain margin 14.9 to 18.6 dB and the
peaking below 0 dB, and the whole filter's ``pm_ref_buffer`` is 66 degrees at
fs hot. The supply current at tt is 366 uA.

Output buffer passing the supply above its crossover
----------------------------------------------------

Swept to 1 GHz, the drawn filter rejected the supply by only 3.4 to 7.1 dB from
10 MHz to 1 GHz, while vo kept more than 30 dB, so the output buffer passed the
ripple. We probed the old buffer (pfet common-source output with its source on
vdd, cascode compensation, pair degenerated by XRS between split tails) alone
in unity gain, with the DAC's bias copy, 1 pF and its 50 fF of wiring, on the
schematic at tt, by giving each group of supply terminals its own source. All
of them together left 3.0 dB at 100 MHz. The output device's source alone put
+2.5 dB on vout there and its well -2.5 dB, the first stage's mirror -13.5 dB
and the bias line -20 dB. The paths are large and cancel only in part, because
above the loop's crossover the output device's gate no longer follows its
source, and the output impedance peaks near 100 MHz where the ripple currents
land. Rejection up to 1 GHz therefore needs an output device whose gate is
held to its own source by the circuit itself, not by the loop.

The redesign kept a two-stage Miller amplifier and turned the output stage
round: an nfet driver XM6 with its source on vss against a pfet load XM7 whose
gate vpb is filtered to vdd, so the supply reaches vout only through XM7's
drain and overlap capacitance, about 30 dB down into 1 pF. The figures below
are the buffer alone as above (schematic, least rejection from 1 MHz to 1 GHz,
``signoff sim`` of a scratch copy of the cell at the corner named).

1. nfet output stage behind the old five-transistor first stage, cascode
   compensation at the mirror's cascode node: 12.4 dB at tt. The pfet mirror
   feeds first, which now sits at XM6's VGS, and above 10 MHz its two halves
   no longer cancel (-13 dB from the mirror's supply alone).
2. The mirror on its own RC-filtered supply, with its cascodes in a well of
   their own: 26 to 29 dB at every corner, but 40 to 45 dB at 100 kHz against
   the 46 dB row. The pair's drains no longer see the same supply (x follows
   vdd, first follows vss), and a cascode on XM1 to mend it has no room at
   sf_cold, where x sits 0.32 V above vss. Its noise, 58 to 77 uV, also came
   from the 1:2 mirror and the sink at first that the cascode compensation
   needed for its gain margin.
3. A folded-cascode first stage: both drains of the pair sit on folding nodes
   that follow vdd alike, the folding sources take vpb and so inject the supply
   as common mode, and an nfet mirror at the bottom cancels it and hands first
   to XM6 referred to vss. With plain Miller compensation from first to out
   (neither node follows the supply) and a nulling resistor, the loop needs no
   cascode node, so the cascode branch can run at about 6 uA. This is the design
   kept (below).

A trap cost one round of this search: a subcircuit ``.param`` named ``PS``
(meant as a scale factor) replaced every device's ``ps`` instance parameter
inside the cell, so ``w={96*PS}`` made the pair 11 mm wide, and the loop looked
unstable for reasons no hand analysis could find. Parameter names in a cell
must not collide with the kit's instance parameters (``ad``, ``as``, ``pd``,
``ps``, ``nf``, ``l``, ``w``) or with ngspice's functions (``ln``).

The kept buffer, alone as above on the schematic, gives 34.0 to 35.5 dB from
1 MHz to 1 GHz, 55.5 to 66.7 dB at 100 kHz, a phase margin of 66 to 74 degrees,
a gain margin of 12.4 to 14.4 dB and 38 to 48 uV of noise from 10 kHz to 10 MHz
at the five corners. The noise is mostly the pair's (each half 22 uV at tt)
and the nfet mirror's (17 uV each), so the pair runs at about 18 uA a side,
the folding sources at about 0.3 V of overdrive and the mirror at about 6 uA.
The mirror is sized so that y rests within 40 to 55 mV of first, where XM6's
VGS holds it, and its two drains see nearly the same voltage, which keeps
55 dB at 100 kHz at fs_cold. The whole filter on
the schematic then gives 31.9 to 33.4 dB from 1 MHz to 1 GHz (vo 32.9 to
34.1 dB, both least near 5 MHz), 70 to 79 uV of noise and 397 uA at tt.
ref_buffer keeps its design: vref still passes the supply near 40 MHz (6.8 to
9.6 dB), but vo's band-pass from vref and the core's own rejection hold vo above
30 dB, so the filter's figure does not need it.

Drawn and extracted, in the clean-clone run of 36d1a27 (``signoff run`` on the
buffer and biquad configurations), the buffer alone keeps 29.8 to 30.6 dB from
1 MHz to 1 GHz, a phase margin of 61 to 69 degrees, a gain margin of 12.0 to
14.3 dB and 48 uV of noise at ss_hot. The whole filter keeps 29.7 to 30.4 dB
from 1 MHz to 1 GHz (vo 30.6 to 31.4 dB), 54 to 63 dB at 100 kHz, 70 to 80 uV
of noise and 397 uA at tt. The extraction costs the buffer about 4 dB of its band
figure against the schematic (34.0 to 35.5 dB); we have not split that loss by net.

Packing the core
----------------

The drawn core was 554 × 266 um (147,306 um²), mostly because each OTA box
held its five bypass units in a row beside the pfet well and its eight
res_high_po legs at the far end of the pfet row, over an empty end of the
nfet row. The bank now lies in that end of the nfet row as two halves of four
legs, the second half in reverse order, so that the two legs of each mirror
device keep one centroid. The bypass units take the bank's old place above
the channel, beyond the pfet well. The bank keeps its bodies on vdd in an
nwell of its own, which an n-tap at the head of each half ties to the vdd
rail. The last nfet group is XCND alone, 0.42 um wide, so the bank drops
under it and begins where the mirror group ends. The core is now 436 × 266 um
(115,915 um², ``area_um2`` of ``signoff run signoff/core.toml`` on the drawn
layout). Three failures came up on the way.

Magic gave LU.2 on XCND (an n-diffusion more than 15 um from a p-tap). It
grows a tap's reach around an nwell, not through it, so the bank's well cut
XCND off from the ring below. A p-tap now rises from the ring between the
mirror group and the bank.

With one n-tap at the left end of the 104 um bank well, Magic reported the
right half of that well as untapped (nwell.4). The flagged piece began at the
same core x (157.28 um) for two different bank positions, so we take it that
Magic checks this rule window by window. Each half now has its own tap.

With the bypass units in cell-file order (XCT1, XCT2, XCA, XCB, XCN from the
well outwards), vo's least supply rejection near the cutoff fell from 31.1 to
29.6 dB at tt, under the 30 dB of psrr_wide_vo. The order sets the lengths of
the mirror nodes' tracks, which run to their units, and so which tracks lie
side by side. We tried nine orders
(``signoff sim signoff/biquad.toml psrr --corner tt --samples 0 -j 1``,
extracted):

========================  ==================  ============
Order from the well       vo least, dB        psrr_1m, dB
========================  ==================  ============
CT1 CT2 CA CB CN          29.63               42.94
CT1 CT2 CN CB CA          30.15               43.98
CN CT1 CT2 CB CA          30.62               44.76
CN CB CA CT2 CT1          30.67               44.90
CN CA CB CT2 CT1          30.46               44.34
CB CN CA CT2 CT1          30.53               44.73
CB CA CN CT2 CT1          30.30               44.25
CA CN CB CT2 CT1          30.17               43.75
CA CB CN CT2 CT1          30.13               43.80
========================  ==================  ============

We kept CN, CB, CA, CT2, CT1, which gives 30.67 dB against 31.13 dB before the
packing. We have not traced the remaining 0.46 dB to a pair of tracks. The
whole filter at tt before and after the packing (extracted, ``signoff sim
signoff/biquad.toml BENCH --corner tt``, nominal figures):

==========  ==================  ==========  ==========
Bench       Figure              Before      After
==========  ==================  ==========  ==========
tune        fc_mhz              3.9887      4.0274
tune        q                   0.7392      0.7422
tune        step_pct            7.402       7.431
stability   pm_ref_deg          109.56      109.58
stability   pm_out_deg          65.88       65.88
stopband    attenuation_db      45.71       46.07
stopband    vo_attenuation_db   44.16       44.52
psrr        psrr_100k_db        58.39       58.02
psrr        psrr_1m_db          46.09       44.90
psrr        psrr_least_db       30.21       30.01
psrr        vo_psrr_least_db    31.13       30.67
==========  ==================  ==========  ==========

Magic numbers the devices of the redrawn core anew, so the mismatch rows meet
the fixed seeds in a new order. output_offset, for one, reads 7.96 mV at tt
after the packing against 10.52 mV before.

Bench cost
----------

A whole ``signoff run signoff/biquad.toml`` spent most of its CPU time in the
``thd`` transient, in the code search that six benches include
(``benches/best_code.inc``) and in the 20 MHz tone of ``function``. Each bench
now simulates only what its figure needs.

The search needs the cutoff of all 16 codes, and its cost was the operating
point behind each code's AC sweep, not the sweep. From its own initial guess
Newton never converged on the whole filter, so each operating point took about
1300 iterations of gmin stepping (1.6 s at tt), while the 200 AC points took
0.1 s. The trouble is the first-stage output of each buffer, a high-impedance
node inside a unity-gain loop. With nodesets on the two first-stage outputs
(0.4 V) and on the top-level nets (0.57 to 0.6 V), Newton converges directly in
20 to 30 iterations at all five corners and at codes 0 and 15. The first-stage
outputs rest between 0.32 V (sf_cold) and 0.79 V (ff_cold), and any guess from
0.40 to 0.45 V converges everywhere, while 0.48 V or more falls back to gmin
stepping at sf_cold. A fallback costs time only, never a wrong answer.

A direct Newton solution stops within reltol of the exact one. At the default
reltol of 1e-3 that moved the cutoffs at tt by 0.34 %, so the search runs at a
reltol of 1e-6, restores the deck's own value afterwards, and ``tune`` and
``stopband`` keep 1e-6 for their own AC sweep and operating point. AC results
do not depend on reltol otherwise. The codes are set on the gains of Etune0 to
Etune3, because ``alterparam`` needs a reset for each code. Each code's
crossing is read from one linear sweep of 97 points from 1 kHz to 12 MHz
(125 kHz steps). The crossings lie between 2.28 MHz (ss_hot, code 0) and
6.85 MHz (ff_cold, code 15), and 125 kHz steps read a second-order crossing
within 0.1 % of a fine sweep. A code without a crossing in the sweep stops the
run with an error, so no code is ever chosen from a missing cutoff.
``tests/test_best_code.py`` runs the search on an RC low-pass of known
cutoffs.

The transients now follow their tones:

============  ===============================  ===============================
Bench         Before                           Now
============  ===============================  ===============================
thd           2 ns steps (5 ns largest),       50 ns steps, 4 periods after
              3 periods after 20 us            10 us (20 points a period of
                                               the tenth harmonic)
function      400 kHz at 5 ns after 5 us,      400 kHz at 20 ns after 2 us,
              20 MHz at 0.2 ns after 5 us      20 MHz at 1 ns after 2 us
startup       40 us, final value 35 to 40 us   30 us, final value 25 to 30 us
============  ===============================  ===============================

``meas/thd.py`` now refuses a record whose largest time step is coarser than
1/8 of a period of the highest harmonic it counts (125 ns for ten harmonics of
100 kHz). The stopband tone of ``function`` reads 0.09 to 0.22 dB less
rejection at 1 ns than at 0.2 ns, which is within 0.5 dB at all three corners
below.

The figures below are on the extracted blocks, from
``signoff sim signoff/biquad.toml BENCH --corner CORNER --samples 0 -j 1``,
before at commit d39e273 and after at the commit that adds this section. CPU
time is the user time at tt on the shared machine, so it varies by about
10 %. ``thd`` at tt holds two runs (100 and 200 mVpp). The best code is the
same in every run (6 at tt, 11 at ss_hot, 6 at fs_cold).

=========  =====================  ================  ================  ================  ===============
Bench      Figure                 tt                ss_hot            fs_cold           CPU s at tt
=========  =====================  ================  ================  ================  ===============
tune       fc_mhz                 3.9729 / 3.9727   3.9392 / 3.9398   4.0063 / 4.0070   50.1 / 13.0
tune       step_pct               7.360 / 7.337     7.215 / 7.214     7.340 / 7.375
tune       q                      0.7363 / 0.7363   0.7210 / 0.7210   0.7386 / 0.7386
tune       offset_mv              0.7419 / 0.7418   0.1183 / 0.1183   0.7442 / 0.7442
thd        thd_db, 100 mVpp       -65.98 / -65.98   -64.09 / -64.08   -56.46 / -56.46   178.2 / 27.2
thd        thd_db, 200 mVpp       -56.55 / -56.55   -55.13 / -55.13   -48.09 / -48.10
function   rejection_db           40.25 / 40.12     45.27 / 45.18     41.13 / 40.91     115.5 / 23.1
psrr       psrr_100k_db           51.67 / 51.65     49.11 / 49.11     51.21 / 51.21     43.8 / 12.5
psrr       psrr_1m_db             42.95 / 42.93     40.89 / 40.89     42.38 / 42.38
noise      noise_uv               130.27 / 130.27   144.86 / 144.86   119.65 / 119.65   47.1 / 11.7
stopband   attenuation_db         46.60 / 46.60     49.60 / 49.60     47.06 / 47.06     44.9 / 12.2
startup    settle_us              12.198 / 12.198   12.893 / 12.893   11.437 / 11.437   51.0 / 17.5
=========  =====================  ================  ================  ================  ===============

DC gain and peaking at the best code are unchanged to four digits at every
corner. ``psrr`` runs its own AC at the deck's reltol, which explains its
0.02 dB at tt. Over two mismatch samples at tt (``--samples 2``) the cutoff
moved by at most 0.05 % and the output offset not at all.

Counted over the runs of a whole ``signoff run signoff/biquad.toml`` (five
corners, ten mismatch samples where a row asks for them, and the 200 mVpp
variant of ``thd``), the benches above fall from about 96 to about 21
CPU-minutes: ``thd`` (30 runs) from 44 to 7, ``tune`` (25) from 19 to 5,
``function`` (5) from 11 to 2, ``psrr`` (15) from 10 to 3, and ``noise``,
``stopband`` and ``startup`` (5 each) from about 4 each to 1 each.

The planted fault ``ota_tail_open`` still runs the ``model`` bench at five
corners. It changes ota_ls alone, which only ``ota`` and ``model`` simulate,
and the one ``ota`` row that a clean tree passes and that gates
(``ota_supply``) reads 0.26 to 0.46 mV/V with the fault against a limit of
2.5 mV/V.

The clean-clone run of 36d1a27, with the redesigned output buffer, took 17
minutes on eight cores and 83 CPU-minutes in all (.ci/run's own figures). The
five configurations took 77.5 of them, the biquad configuration 75.3 (against
131 for the five before), and ``make`` and pytest the rest. The ``model``
bench is now the largest single cost, about 2.5 CPU-minutes a corner, run
once for its row and once for the fault. The run of e5336ee, whose circuit
differs from 36d1a27's only in comments, took 18 minutes and 93.6 CPU-minutes,
88.2 of them in the five configurations, so the CPU time of one run varies by
about 14 % on this machine and the 90-minute budget has little margin left.

Packing the buffers
-------------------

The whole IP must fit in 200,000 um2, and the top cell stacks the DAC,
ref_buffer and miller_buffer in a column 145 um wide. The buffers were drawn
211.6 x 77.8 um (ref_buffer) and 135.6 x 77.0 um (miller_buffer), about half
empty. Each plan in layout/buffers.py now lists the resistors and capacitors
above the channel as columns, and the two buffers are drawn 136.0 x 76.9 um
(10,456 um2) and 141.5 x 66.7 um (9,435 um2). ref_buffer's two 48 um
capacitors only fit 80 um of height beside the rows, so its pfet well sits
beside the nfet row and XCC and XCL stand over both, with XRF folded under
XCF.

Three faults came up on the way:

- XRB and XRP first stood in one column over miller_buffer's pfet well. Both
  heads of each resistor lie at the same x, so four rail pins competed for two
  riser columns above the busiest stretch of the rows, and the script spread
  the pfet row to 94 um until they fitted. The two resistors now stand side by
  side, each folded to 20 um.
- ref_buffer's vcg extracted shorted to vdd. The well ring beside the nfet row
  was placed from the pfet row's outline, which leaves out the gate pads that
  the pins add later, so its lower side ran over the pads of XM3B and XM4B's
  lower gates. The ring now keeps 1.6 um below the outline, as the stacked
  well does above it.
- A vdd strap run up the whole left side came 0.9 um from XCF, against the
  1.34 um that a MIM needs to unrelated met3 (capm.11 in Magic, and capm.2b_a
  in KLayout between the bottom plate and met3). The vdd strap now ends at
  its track, and both supplies are labelled where their straps meet the
  block's lower edge.

On the extracted blocks at tt (``signoff sim signoff/biquad.toml BENCH
--corner tt``) the filter did not move: ``psrr_100k`` 58.39 to 58.35 dB,
``psrr_wide`` 30.21 to 30.38 dB, both buffers' phase margins within 0.5
degrees (109.6 to 109.1 for ref_buffer, 65.9 to 66.0 for miller_buffer),
``stopband`` 45.71 dB and ``noise`` 76.70 uV before and after. The extracted
wiring fell from 843.9 to 828.9 fF on ref_buffer and from 701.3 to 698.6 fF on
miller_buffer (``signoff run`` of the buffer and refbuf configurations).

The top cell
------------

layout/gasket_biquad.py reads the four drawn blocks from their GDS and places
them as one macro of 610 x 286 um (174,714 um², ``area_um2`` of ``signoff
run signoff/top.toml``). The core sits at the west with its capacitor array
on the analog edge, which faces south. East of it a column holds the DAC on
top, mirrored so that its code gates face the north edge, then ref_buffer and
miller_buffer. Between the two runs a gap of eleven vertical met3 lines at
1 um pitch, and every block's port is entered on met2 from that gap. Cmid's
four units stand in the corner west of the array. vin, vmid, vo and vref run
under the array on met2, below its vss sheet, with a vss line between each
pair, and rise in the core's channel onto its lines. vdd on met4 over an
n-well tap ring and vss on met4 over a p+ tap ring go round the whole IP,
6.5 um deep in all.

Six failures came up on the way:

- Once the core was packed to 436 um, the corners beside its 340 um array were
  48 um wide, and Cmid needs 65. The core now places its array flush with
  the east edge of its OTAs, which leaves 97 um in the west corner. The core's
  own rows did not move (``signoff run signoff/core.toml``, core_peaking
  0.112 dB at ff_cold before and after).
- Klayout gives a text's position as a vector, which a transformation does
  not displace, so every port of a placed block came out at its own cell's
  coordinates. The script now makes a point of it.
- The vin label of the core lies inside the bounding box of the merged vss
  polygon, because the channel's vss line joins the array's bottom plate. The
  script took that box for vin's line and stretched vin down onto the vss
  sheet. A label's shape is now the polygon that contains it.
- The search for a free height at which to enter a block on met2 left out
  every shape over the target's footprint, and so missed a wire of another
  net drawn across it. The vdd and vss entries of both buffers landed at one
  height and shorted. Only the block's shapes with a cut onto the target are
  now left out, and the search stays within the target's span, after the
  packed buffers' vdd strap became too short for the first height found.
- An entry's via2 landed on a via2 of the block's own, which KLayout reads as
  one via longer than 0.2 um (via2.1a_b). The landing now keeps 0.7 um from
  the block's cuts.
- Magic took the LEF's size from the drawn shapes, which start 0.4 um inside
  the edge, and gave an origin of (0.4, -0.4). The cell now carries its
  outline on the boundary layer (235/4), from which Magic takes the size.

vout first left the column on its gap line, between vmid and iref on the
analog edge. It now runs east on met2 under the column, between the p+ ring
and the buffer's own ring, to a pin near the south-east corner, so that vin and
vout stand at opposite ends of the edge. iref rises on met3 so that vout can
pass it. The gap carries vss between the signal lines and the bias lines, and
en, which comes from the digital core, lies beside vdd only.

The whole extraction (``make parasitics`` on 927e44c) gives 9.1 fF from vdd and
its ring to vout, against the 15 fF that the output's supply rejection budget
allows, 0.07 fF from vin to vref, none from vin to vout and 10.2 fF from vin to
vo. vin keeps most of that last coupling on its 105 um riser in the core's
channel, where its neighbours are vx (7.8 fF) and the tail node of OTA3
(3.8 fF), and no vss line fits between the channel's lines. vo carries the
21 pF of C2, so 10 fF from vin is -66 dB there. The top cell's own wiring
is 78 fF on vref, 67 fF on vo, 21 fF on vout, 37 fF on itune, 15 fF on ibref
and 24 fF on ibout, which benches/wire_loads.inc now gives the biquad benches
in place of the earlier estimates (40, 20, 50, 15, 15 and 15 fF).

The planted tail fault reruns its row at the five corners, and that row's
figure came from the ``model`` bench, which fits the card and then runs the
transistor and model filters at three codes, about 2.5 CPU-minutes a corner.
The fit alone now runs as its own bench, ``fit`` (``benches/model.py
--fit-only``, 48 s at tt), which gives ota_alone_vs_core, and the fault reruns
only that. The ``model`` bench keeps model_agreement. The biquad
configuration's two faults took 119 s of wall time in the clean-clone run of
78f1698, against 321 s before in a local ``make signoff`` of 927e44c. That
run of .ci/run took 15 minutes on eight cores and 85 CPU-minutes in all, the
six configurations 78 of them (biquad 72, top 3.8).

Output buffer margin with its own input gate
--------------------------------------------

The stability, buffer and refbuf benches opened each buffer's loop at its
inverting input, with 1 GH from the output to the cut gate and 1 F from an
ideal AC source onto it. That keeps the closed loop's operating point, but the
cut gate then hangs on the source and no longer loads the output. In unity
gain the gate of XM1 sits on vout, about 0.6 pF beside the 1 pF load and its
wiring (0.59 pF from 1 to 36 MHz on the extracted buffer at tt), so the benches
read the output buffer's margin 4 to 5 degrees high: 66.2 degrees on the filter
at tt, where the loop with its gate load has 61.6. At three crossings that the
five sign-off corners leave out it fell below 55 degrees: 51.7 at ss, 70 °C and
1.1 V with the passives low, 51.7 at ss, 0 °C and 1.1 V with the passives low,
and 54.5 at ff, 70 °C and 1.1 V with the passives low (``signoff run
signoff/crossings.toml`` on f28a010, extracted blocks). ``make crossings`` had
judged the first and the last with the old bench and recorded 56.0 and 58.8
degrees as met.

Each loop is now probed at the cut by a zero-volt source and a current
injection, after Tian et al. ("Striving for small-signal stability"), and
meas/loop_gain.py combines the two AC runs into the loop gain, so both sides of
the cut keep their loads. The three crossings are rows of their own in
signoff/crossings.toml.

XCC had been sized against the 1 pF alone. Two changes were tried on the
buffer alone on the schematic (scratch copies of the cell, ``signoff sim`` at
the corner named):

1. A longer nulling resistor, XRZ of 5 um (about 1.5 kohm), moves the zero down
   towards the output pole. It gave 64.4 degrees at ss, 70 °C and 1.1 V with
   the passives low, but the loop flattens above the zero, and the gain margin
   fell by 1.3 dB at ff_cold and by 2.3 dB at tt.
2. XCC of 28 um (1.57 pF) in place of 25 um (1.25 pF) moves the crossover there
   from 37 to 30 MHz. It gave 64.8 degrees and raised the gain margin by 2.0 dB
   at ff_cold and 1.6 dB at tt.

We kept the second. Extracted, the output buffer alone has 64.9 to 72.0
degrees and 13.8 to 15.9 dB of gain margin at the five corners (``signoff run
signoff/buffer.toml`` on a945d93), and on the whole filter the three crossing
rows read 59.9, 60.2 and 62.6 degrees. Every crossing of ``make crossings``
holds pm_out_buffer by at least 59.9 degrees (doc/crossings.rst, 0afc12c). The
supply rejection from 1 MHz to 1 GHz is 29.96 dB at tt against 29.98 before,
the noise 76.7 uV at tt, and output_offset with the fixed seeds 10.6 mV
against 11.4 mV (``signoff sim`` of tune with 10 samples at tt). On the whole extraction the cutoff, noise and THD moved by at most
15 kHz, 0.3 uV and 0.1 dB (doc/whole_extraction.rst). The buffer is drawn
3 um wider (9,635 um²), and the macro's outline and the top cell's own wiring
did not change (``make parasitics``).
