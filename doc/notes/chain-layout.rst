=====================
Drawn control blocks
=====================

The four analog blocks of the control chain are drawn one cell each, by scripts/draw_hv_driver.py,
scripts/draw_level_shift.py, scripts/draw_interlock.py and scripts/draw_supply_sense.py, which
`make layout` runs into build/layout beside the core. The scripts share the kit's layer numbers,
cut rules and device primitives with scripts/draw_core.py through scripts/layout_kit.py. Every
device is a g5v0d10v5 transistor or a res_high_po placed by hand, with its fingers vertical as in
the core, and every route is a straight run on met1, met2 or (in the interlock) met3. `make layout-update` writes the picture
doc/chain_layout.png of the four cells side by side.

Each block has its own configuration of kind analog, signoff/BLOCK.toml, with KLayout and Magic
DRC, netgen LVS, capacitance extraction and one row on the block alone at three corners. Its
limits file, signoff/BLOCK.limits.toml, is the project's own and is not locked. The whole IP,
signoff/steerswitch.toml, lists each block with its layout, so every bench of the IP simulates
the extracted chain and the extracted core. The decode stays the gate-level netlist of its flow,
and the runs between the chain and the core stay the estimated wire loads of ip/steerswitch.spice.

The extracted figures below (areas, wiring and the capacitances of single nets) come from the
`.ci/run` sign-off on a clean clone of revision a45dab4, read from the extracted netlists of its
run folders. Schematic figures come from `signoff sim signoff/BLOCK.toml BENCH --corner C
--schematic` on the same sources.

1. Conventions for placing the blocks together
==============================================

Every block carries a boundary rectangle on the kit's boundary layer, with its ports labelled on
metal at the edge that faces its neighbour in ip/ctrl.spice, and VDD33 and VSS on met2. No n-well
lies closer than 1.0 um to the boundary and no tap ring or diffusion closer than 0.5 um. One hvi
marker covers each block and stops at least 0.4 um inside the boundary, so two blocks placed side
by side keep 2 um between n-wells and 0.8 um between markers
(supply-sense-marker-abutment.rst). Test cells that placed each block beside the others and
beside mirrored and stacked copies of itself were clean in both DRC decks on the layouts of the
time they were run (interlock-port-edge.rst). They were built under build/ while the blocks were
drawn, and neither the repository nor CI keeps or runs them.

2. Driver
=========

hv_driver is 13.52 x 20.41 um (276 um2). Its nfets sit in one p+ ring at the bottom on the VSS
rail and its pfets in one n-well at the top under the VDD33 rail, with the first stage on the
left and the output stage on the right, so the gate bars of both rows face the gap between them.
The devices are drawn as the following table gives.

==========  ===================  ==================
Device      Schematic            Drawn
==========  ===================  ==================
xn_first    2 / 0.5              1 finger of 2 um
xp_first    5 / 0.5              2 fingers of 2.5 um
xn_out      8 / 0.5              2 fingers of 4 um
xp_out      20 / 0.5             4 fingers of 5 um
==========  ===================  ==================

A runs in met1 between the rows to both first-stage gates and leaves on met2 at the left edge.
The first stage's drains (mid) join on a met2 track that also feeds the output gates, and the
output drains join on a met2 track at the right edge, where Y leaves toward the core. The cell
extracts 26.8 fF of wiring.

3. Level shifter
================

level_shift is 16.96 x 12.04 um (204 um2). Its latch is mirrored about the cell's horizontal
centre line, with OUT in the upper half and OUT_N in the lower. The two pull-downs, each two
fingers of 2 um with the drain strip in the middle, sit in one p+ ring on the left, and the two
loads (0.42 / 2, one finger) in one n-well on the right, centred on the OUT and OUT_N tracks. All
four gate bars face the centre line. The clear nfet sits on the centre line beside the
pull-downs, at the same distance from each. VSS runs on met2 over the p+ ring and VDD33 over the
n-well ring, at both the top and the bottom edges, so two shifters stack without flipping. IN_N,
CLR and IN leave on met2 at the left edge toward the decode and the supply sense, and OUT and
OUT_N at the right edge toward the interlock.

Each load gate reaches the opposite output by a met2 stub across the centre line. The two stubs
start from opposite ends of their gate bars, so they match under a half turn rather than a
mirror, with equal length and equal crossings. The script ends with a check that every shape of
the two pull-downs and the two loads has its mirror image across the centre line. The capacitance
extracted on each latch node is given in the following table.

==========================================================  =======  =======
Coupling (fF)                                               OUT      OUT_N
==========================================================  =======  =======
to VDD33                                                    1.446    1.446
to VSS                                                      1.499    1.066
to the opposite output                                      0.778    0.778
to the input of the other side (IN_N for OUT, IN for OUT_N)  0.208    0.198
to CLR                                                      0.214    0.117
total                                                       4.15     3.60
==========================================================  =======  =======

The only asymmetry is the clear: its drain riser and gate add about 0.5 fF of wiring to OUT, and
its drain junction sits on OUT alone. In ctrl the loads of the next stage differ far more (the RX
shifter's OUT_N drives nothing). Extraction lengthens the slow edge at ss_cold from 1.86 ns on
the schematic to 2.46 ns.

4. Supply sense
===============

supply_sense is 28.80 x 15.67 um (451 um2), in two rows. The nfets sit in one p+ ring on the VSS
rail at the bottom and the pfets in two n-wells under the VDD33 rail at the top. xp_sense has its
own n-well, tied to local through its tap ring (ctrl-sense-body-effect.rst), and the other three
pfets share a well on VDD33, the source of each. The two wells stand 2.0 um apart. Straight met1
tracks between the rows carry VDD18, ABSENT, CLR and CLR_N, with met2 trunks for the vertical
runs. VDD18 enters on met2 at the left edge and CLR leaves on met2 at the right edge toward the
level shifters. The devices are placed as the following table gives.

===================  ===================  ===============================
Device               Drawn                Place
===================  ===================  ===============================
xp_sense             0.42 / 4, 1 finger   own n-well, left
xp_diode             1 / 1, 1 finger      VDD33 well, left
xp_clr, xp_clr_n     0.42 / 4 each        VDD33 well, mirrored pair
xn_sense             1 / 0.5              p+ ring, under xp_sense
xn_present           4 / 0.5              p+ ring, under xp_clr's drain
xn_absent            2 fingers of 4 um    p+ ring, under xp_clr_n's drain
===================  ===================  ===============================

xp_clr and xp_clr_n are mirrored about x = 18.18 um, drains inward, in the same well and
orientation. Their drain trunks drop straight onto the xn_present and xn_absent drains, and the
crossed gate stubs sit 1.68 um either side of the axis. The width is set by the pfet row, so the
nfet row is mostly empty.

5. Interlock
============

interlock is 213.89 x 73.44 um (15,708 um2), and its width is set by the M1 replica's 140 um
resistor. The three replicas are stacked at the bottom, 15.34 um apart, with M1's lowest. Each
replica row holds its res_high_po on the left, straight and horizontal, with its right head
1.5 um from the implant of a p+ ring. The ring holds the gate capacitor (two vertical fingers of
10 um, drain and sources on VSS) and the diode (one finger of 2 um). The replica net runs from the
resistor's right head to the capacitor's gate bar and the diode's inner strip, and climbs in met3
to the logic. Each control enters on met2 at the right edge below its row and runs under the row
to the diode and the resistor's left head.

The logic sits above the rows on the right, in twelve columns of an nfet below a pfet with one
met1 gate link each, and fourteen met3 tracks run between the rows. From the left the columns are
the three detectors, the brx_on inverter, the RX enable's NAND and inverter, and the TX enable's
NAND and inverter. The series nfets share met1 straps (rx_s1, rx_s2, tx_s1, tx_s2). TX_N, RX and
TX enter on met2 at the left edge, and VGTX, VGRX, VBRX, RX_ON_N, RX_ON and TX_ON leave on met2
at the right edge toward the drivers. VSS runs on met2 along the bottom and VDD33 over the pfet
ring at the top. Every metal shape stays 0.2 um inside the boundary
(interlock-port-edge.rst).

The replicas copy the switch gates in orientation and placement. Each resistor lies on the left
of its capacitor as Rg1 to Rg3 lie beside their arrays, and each capacitor's fingers run
vertically as the switches' do. The three rows agree shape for shape apart from the resistor
length and the diode's gate tie, which the script checks over the shared 95 um of resistor, the
ring and a 0.5 um margin. The replica nets carry nearly equal wiring, 21.9, 21.9 and 20.4 fF,
about 3.5 % of the gate capacitor.

The matching does not extend to width or neighbours. The replica resistors keep the
schematic's 0.35 um against the gate resistors' 0.69 um, so the slow corner's 11 nm of widening
lowers a replica by about 3.4 % against 1.6 % for Rg (hand calculation from the widths). No line runs within 7 um of a replica
resistor, while each Rg of the core has Rb and Rd at 2.2 um. The capacitors use 10 um fingers
where M2 and M3 use 5 um, and an l = 10 um capacitor carries none of a 0.5 um gate's overlap
and fringe share, so its ratio to the switch gate moves with the device corner. A sweep of the
trip bench over 14 corners on the extracted interlock, run outside CI while the block was drawn,
gave the smallest ratio at fs_cold (2.04) and ss_cold (2.14) against 2.27 at tt, 2.33 at ss_hot
and 2.41 at ff_hot, so the configuration carries fs_cold and ss_cold rather than the res and cap
corners (section 6). The area is spent as the following table gives.

==================================================  ===============  ==========
Region                                              Size (um)        Area (um2)
==================================================  ===============  ==========
Replica rows, risers, VSS rail                      213.89 x 47.72   10,207
Logic, its rings, VDD33 rail                        37.10 x 25.72    954
Empty, above the rows, left of the logic            176.79 x 25.72   4,547
Total                                               213.89 x 73.44   15,708
==================================================  ===============  ==========

6. Rows on the blocks alone
===========================

Each block's row, its bench and its limit are given in the following table. Each limit was set
from the block's budget before the bench was first run, and each row was seen failing once under
a tightened limit in a copy of its configuration under build/.

=============  ====================  ================================  ==========  ===================
Block          Row                   Bench, load                       Limit       Tightened run
=============  ====================  ================================  ==========  ===================
hv_driver      vgtx_edge             hv_driver_edge.sp: interlock      <= 5 ns     0.25 ns: fails at
                                     loop, 10 ohm and 25 fF run, Rg1               ss_hot, 0.278 ns
                                     and schematic M1 with wells
level_shift    shift_delay           level_shift_edge.sp: real         <= 6 ns     2 ns: fails at
                                     decode, schematic interlock                   ss_cold, 2.456 ns
                                     inputs
supply_sense   sense_release_level   supply_sense_release.sp: two      0.5 to      at most 0.9 V: fails
                                     schematic level shifters' clears  1.45 V      at fs_cold, 1.040 V
interlock      replica_trip_ratio    interlock_trip.sp: loop with      >= 1.5      2.2: fails at
                                     three drivers, 10 ohm and 25 fF               fs_cold, 2.039
                                     runs, schematic core and wells
=============  ====================  ================================  ==========  ===================

The driver's limit is a sixth of M1's gate time constant (about 31 ns at ss_hot), so Rg1 alone
sets the gate's edge. The shifter's comes from the 20 ns chain budget, less the decode's 1.5 ns,
shared by the shifter, the interlock's enable gates and the driver. The supply sense must still
clear below 0.5 V, where VDD18 is a discharged or unpowered rail, and must release 10 % below
the 1.62 V minimum.
The interlock's figure is the smallest, over the three replicas, of the replica's trip delay over
its switch gate's own delay after the same driver edge. M1 and M2 count as off once their gate is
within 0.5 V of the lower of their drain and source (the rule of series_overlap), and M3 counts as
on once its gate is within 0.5 V of VDD33, since at 0.5 V above its source M3 barely conducts.
The replicas are sized for about twice their switch's delay, and the limit keeps half of that
margin over break-before-make. The planted fault m1_replica_diode_reversed also fails this row
(0.29 to 0.43 over the corners).


7. Figures
==========

The figures of each block's own sign-off are given in the following table. They come from
`signoff run signoff/BLOCK.toml`, run by `.ci/run` on a clean clone of revision a45dab4, where
each configuration gave SIGNOFF PASS. The planted fault m1_replica_diode_reversed was caught in
the same run by series_overlap of the whole IP (14.3 to 21.8 ns of overlap over the corners) and
by replica_trip_ratio (0.29 at fs_cold).

=============  ============  ==========  =============================================
Block          Area (um2)    Wiring (fF) Row at each corner
=============  ============  ==========  =============================================
hv_driver      276           26.8        tt 0.201, ss_hot 0.278, ff_hot 0.225 ns
level_shift    204           19.5        tt 2.131, ss_cold 2.456, fs_cold 1.577 ns
interlock      15,708        257.5       tt 2.269, fs_cold 2.039, ss_cold 2.143
supply_sense   451           38.4        tt 0.833, fs_cold 1.040, ff_hot 0.742 V
=============  ============  ==========  =============================================
