* ---------------------------------------------------------------------------
* output_quad_straps.spice  output quad with its straps as R-L ladders
* ---------------------------------------------------------------------------
* The devices, ballasts, feeds, divider and bypasses are those of
* xschem/output_quad.sch. ngspice keeps the first definition of a
* subcircuit, so this one replaces the schematic's only in a core netlist
* that leaves that one out (make straps builds one). The input and output
* lanes are left out, because spice/dhatu_analog.spice carries them as the
* core's leads, and so are the ground columns and centre straps, which end
* on the ground bar beyond this subcircuit's gnd.

* ---------------------------------------------------------------------------
* Layers
* ---------------------------------------------------------------------------

* sheet resistance (ohm/sq) and cuts (ohm a cut) from the kit's Magic
* extraction deck, typical, and thickness (um) from its cross-section script
.param sheet_metal1  = 0.110
.param sheet_metal   = 0.088    $ Metal2 to Metal5
.param sheet_top1    = 0.018
.param sheet_top2    = 0.011
.param cut_via       = 9        $ Via1 to Via4
.param cut_topvia1   = 2.2
.param cut_topvia2   = 1.1
.param thick_metal1  = 0.42
.param thick_metal   = 0.49     $ Metal2 to Metal5
.param thick_top2    = 3.0

* Inductance, um in and henry out. bar_inductance is the partial
* self-inductance of a flat bar, 0.2 l [ln(2 l / (w + t)) + 0.5 +
* 0.2235 (w + t) / l] nH with l in mm. strip_inductance is the inductance
* per um of a strap of width w at height h under a wide plate,
* (mu0 / 2 pi) ln(8 h / w + w / 4 h) (Wheeler), which holds for w up to
* about h.
.func bar_inductance(len, wide, thick) = {2e-13 * len * (ln(2 * len / (wide + thick))
+ + 0.5 + 0.2235 * (wide + thick) / len)}
.func strip_inductance(wide, high) = {2e-13 * ln(8 * high / wide + wide / (4 * high))}

* ---------------------------------------------------------------------------
* Straps (um), as drawn
* ---------------------------------------------------------------------------
* R is sheet resistance times length over width, or cut resistance over the
* cuts on each level. L is bar_inductance per um of the strap's whole run,
* shared among its sections, except where named.

* base bus, Metal1 and Metal2, a section between unit columns. L is
* strip_inductance from its mid-thickness up to the plate's Metal3.
.param base_metal1_width  = 1.38   base_metal2_width  = 1.2    base_pitch    = 6.7
.param base_height        = 1.26

* input stack, Metal2 up to TopMetal2 at each tap, 7 x 7 cuts to Via4
.param tap_cuts           = 49     tap_top1_cuts      = 9      tap_top2_cuts = 4
.param tap_height         = 8.74   tap_side           = 3.6

* emitter stack into the plate, 4 x 3 cuts to Via4
.param emitter_cuts       = 12     emitter_top1_cuts  = 1

* Ground plate, Metal3 to TopMetal1, a section between unit columns and one
* from the outer unit to the ground column. L is taken on the run between
* the taps only, because outside them the plate is the base bus's return.
.param plate_height       = 8.46   plate_pitch        = 6.7    plate_outer   = 8.0
.param plate_run          = 53.6   plate_thick        = 5.4

* Metal1 bar tying each half's common-emitter collectors
.param midpoint_width     = 0.24   midpoint_pitch     = 6.7    midpoint_run  = 48.8

* common-emitter collector to common-base emitter, Via1 and Metal2
.param link_cuts          = 4      link_width         = 0.8    link_length   = 5.61

* common-base collector stack, Metal1 up to TopMetal2, Via1 4 cuts and
* Via2 to Via4 4 x 2 cuts
.param riser_via1_cuts    = 4      riser_cuts         = 8      riser_top_cuts = 1
.param riser_height       = 9.77   riser_width        = 1.68   riser_depth   = 0.9

* collector bus, TopMetal2 over the common-base row, a section between unit
* columns, and units 1 and 0 to the lane between them; run from the outer
* unit to the lane
.param bus_width          = 2.0    bus_pitch          = 6.7    bus_run       = 44.25
.param bus_from_unit1     = 4.05   bus_from_unit0     = 2.65

* ---------------------------------------------------------------------------
* Sections
* ---------------------------------------------------------------------------

.param base_res        = {base_pitch / (base_metal1_width / sheet_metal1 + base_metal2_width / sheet_metal)}
.param base_ind        = {strip_inductance(base_metal1_width, base_height) * base_pitch}
.param tap_res         = {3 * cut_via / tap_cuts + cut_topvia1 / tap_top1_cuts + cut_topvia2 / tap_top2_cuts}
.param tap_ind         = {bar_inductance(tap_height, tap_side, tap_side)}
.param emitter_res     = {cut_via / emitter_cuts}
.param emitter_top_res = {cut_topvia1 / emitter_top1_cuts}
.param plate_ind       = {bar_inductance(plate_run, plate_height, plate_thick) * plate_pitch / plate_run}
.param midpoint_res    = {sheet_metal1 * midpoint_pitch / midpoint_width}
.param midpoint_ind    = {bar_inductance(midpoint_run, midpoint_width, thick_metal1) * midpoint_pitch / midpoint_run}
.param link_res        = {cut_via / link_cuts + sheet_metal * link_length / link_width}
.param link_ind        = {bar_inductance(link_length, link_width, thick_metal)}
.param riser_res       = {cut_via / riser_via1_cuts + 3 * cut_via / riser_cuts + (cut_topvia1 + cut_topvia2) / riser_top_cuts}
.param riser_ind       = {bar_inductance(riser_height, riser_width, riser_depth)}
.param bus_per_um      = {bar_inductance(bus_run, bus_width, thick_top2) / bus_run}
.param bus_res         = {sheet_top2 * bus_pitch / bus_width}
.param bus_ind         = {bus_per_um * bus_pitch}
.param bus_unit1_res   = {sheet_top2 * bus_from_unit1 / bus_width}
.param bus_unit1_ind   = {bus_per_um * bus_from_unit1}
.param bus_unit0_res   = {sheet_top2 * bus_from_unit0 / bus_width}
.param bus_unit0_ind   = {bus_per_um * bus_from_unit0}

* one series section
.subckt strap a b res=1m ind=1f
rseries a   mid {res}
lseries mid b   {ind}
.ends strap

* An emitter stack ties the plate's layers, which join nowhere else over
* the quad.
.subckt stack emitter metal3 metal4 metal5 top1
rvia2    emitter metal3 {emitter_res}
rvia3    metal3  metal4 {emitter_res}
rvia4    metal4  metal5 {emitter_res}
rtopvia1 metal5  top1   {emitter_top_res}
.ends stack

* One section of the plate, layer by layer. Each layer carries four times
* the section's inductance, so that the four in parallel carry it once.
.subckt plate a3 a4 a5 a6 b3 b4 b5 b6 len=6.7 ind=1p
r3 a3 m3 {sheet_metal * len / plate_height}
r4 a4 m4 {sheet_metal * len / plate_height}
r5 a5 m5 {sheet_metal * len / plate_height}
r6 a6 m6 {sheet_top1 * len / plate_height}
l3 m3 b3 {4 * ind}
l4 m4 b4 {4 * ind}
l5 m5 b5 {4 * ind}
l6 m6 b6 {4 * ind}
.ends plate

.subckt plate_return a3 a4 a5 a6 b3 b4 b5 b6 len=6.7
r3 a3 b3 {sheet_metal * len / plate_height}
r4 a4 b4 {sheet_metal * len / plate_height}
r5 a5 b5 {sheet_metal * len / plate_height}
r6 a6 b6 {sheet_top1 * len / plate_height}
.ends plate_return

* ---------------------------------------------------------------------------
* Quad
* ---------------------------------------------------------------------------
* Unit k of a half stands 3.35 + 6.7 k from the symmetry line, and the taps
* are midway between units 3 and 4. mp and mn are the collector bars' inner
* ends. Substrate terminals go to gnd, tied in the ground columns.

.subckt output_quad inp inn outp outn vbp vbn vcasc vcc gnd

* input stacks and base buses
xtap_p        inp          tap_p        strap        res={tap_res} ind={tap_ind}
xbase_p3      tap_p        base_p3      strap        res={base_res/2} ind={base_ind/2}
xbase_p2      base_p3      base_p2      strap        res={base_res} ind={base_ind}
xbase_p1      base_p2      base_p1      strap        res={base_res} ind={base_ind}
xbase_p0      base_p1      base_p0      strap        res={base_res} ind={base_ind}
xbase_p4      tap_p        base_p4      strap        res={base_res/2} ind={base_ind/2}
xbase_p5      base_p4      base_p5      strap        res={base_res} ind={base_ind}
xbase_p6      base_p5      base_p6      strap        res={base_res} ind={base_ind}
xbase_p7      base_p6      base_p7      strap        res={base_res} ind={base_ind}

xtap_n        inn          tap_n        strap        res={tap_res} ind={tap_ind}
xbase_n3      tap_n        base_n3      strap        res={base_res/2} ind={base_ind/2}
xbase_n2      base_n3      base_n2      strap        res={base_res} ind={base_ind}
xbase_n1      base_n2      base_n1      strap        res={base_res} ind={base_ind}
xbase_n0      base_n1      base_n0      strap        res={base_res} ind={base_ind}
xbase_n4      tap_n        base_n4      strap        res={base_res/2} ind={base_ind/2}
xbase_n5      base_n4      base_n5      strap        res={base_res} ind={base_ind}
xbase_n6      base_n5      base_n6      strap        res={base_res} ind={base_ind}
xbase_n7      base_n6      base_n7      strap        res={base_res} ind={base_ind}

* common-emitter units
XQ1           mp           base_p0      emitter_p0   gnd          npn13G2 Nx=1
XQ2           mid_p1       base_p1      emitter_p1   gnd          npn13G2 Nx=1
XQ3           mid_p2       base_p2      emitter_p2   gnd          npn13G2 Nx=1
XQ4           mid_p3       base_p3      emitter_p3   gnd          npn13G2 Nx=1
XQ5           mid_p4       base_p4      emitter_p4   gnd          npn13G2 Nx=1
XQ6           mid_p5       base_p5      emitter_p5   gnd          npn13G2 Nx=1
XQ7           mid_p6       base_p6      emitter_p6   gnd          npn13G2 Nx=1
XQ8           mid_p7       base_p7      emitter_p7   gnd          npn13G2 Nx=1
XQ9           mn           base_n0      emitter_n0   gnd          npn13G2 Nx=1
XQ10          mid_n1       base_n1      emitter_n1   gnd          npn13G2 Nx=1
XQ11          mid_n2       base_n2      emitter_n2   gnd          npn13G2 Nx=1
XQ12          mid_n3       base_n3      emitter_n3   gnd          npn13G2 Nx=1
XQ13          mid_n4       base_n4      emitter_n4   gnd          npn13G2 Nx=1
XQ14          mid_n5       base_n5      emitter_n5   gnd          npn13G2 Nx=1
XQ15          mid_n6       base_n6      emitter_n6   gnd          npn13G2 Nx=1
XQ16          mid_n7       base_n7      emitter_n7   gnd          npn13G2 Nx=1

* emitter stacks
xstack_p0     emitter_p0   metal3_p0    metal4_p0    metal5_p0    top1_p0      stack
xstack_p1     emitter_p1   metal3_p1    metal4_p1    metal5_p1    top1_p1      stack
xstack_p2     emitter_p2   metal3_p2    metal4_p2    metal5_p2    top1_p2      stack
xstack_p3     emitter_p3   metal3_p3    metal4_p3    metal5_p3    top1_p3      stack
xstack_p4     emitter_p4   metal3_p4    metal4_p4    metal5_p4    top1_p4      stack
xstack_p5     emitter_p5   metal3_p5    metal4_p5    metal5_p5    top1_p5      stack
xstack_p6     emitter_p6   metal3_p6    metal4_p6    metal5_p6    top1_p6      stack
xstack_p7     emitter_p7   metal3_p7    metal4_p7    metal5_p7    top1_p7      stack
xstack_n0     emitter_n0   metal3_n0    metal4_n0    metal5_n0    top1_n0      stack
xstack_n1     emitter_n1   metal3_n1    metal4_n1    metal5_n1    top1_n1      stack
xstack_n2     emitter_n2   metal3_n2    metal4_n2    metal5_n2    top1_n2      stack
xstack_n3     emitter_n3   metal3_n3    metal4_n3    metal5_n3    top1_n3      stack
xstack_n4     emitter_n4   metal3_n4    metal4_n4    metal5_n4    top1_n4      stack
xstack_n5     emitter_n5   metal3_n5    metal4_n5    metal5_n5    top1_n5      stack
xstack_n6     emitter_n6   metal3_n6    metal4_n6    metal5_n6    top1_n6      stack
xstack_n7     emitter_n7   metal3_n7    metal4_n7    metal5_n7    top1_n7      stack

* ground plate, inner sections with their inductance, outer ones without
xplate_c      metal3_p0    metal4_p0    metal5_p0    top1_p0      metal3_n0    metal4_n0    metal5_n0    top1_n0      plate len={plate_pitch} ind={plate_ind}
xplate_p1     metal3_p0    metal4_p0    metal5_p0    top1_p0      metal3_p1    metal4_p1    metal5_p1    top1_p1      plate len={plate_pitch} ind={plate_ind}
xplate_p2     metal3_p1    metal4_p1    metal5_p1    top1_p1      metal3_p2    metal4_p2    metal5_p2    top1_p2      plate len={plate_pitch} ind={plate_ind}
xplate_p3     metal3_p2    metal4_p2    metal5_p2    top1_p2      metal3_p3    metal4_p3    metal5_p3    top1_p3      plate len={plate_pitch} ind={plate_ind}
xplate_p4     metal3_p3    metal4_p3    metal5_p3    top1_p3      metal3_p4    metal4_p4    metal5_p4    top1_p4      plate len={plate_pitch} ind={plate_ind/2}
xplate_p5     metal3_p4    metal4_p4    metal5_p4    top1_p4      metal3_p5    metal4_p5    metal5_p5    top1_p5      plate_return len={plate_pitch}
xplate_p6     metal3_p5    metal4_p5    metal5_p5    top1_p5      metal3_p6    metal4_p6    metal5_p6    top1_p6      plate_return len={plate_pitch}
xplate_p7     metal3_p6    metal4_p6    metal5_p6    top1_p6      metal3_p7    metal4_p7    metal5_p7    top1_p7      plate_return len={plate_pitch}
xplate_n1     metal3_n0    metal4_n0    metal5_n0    top1_n0      metal3_n1    metal4_n1    metal5_n1    top1_n1      plate len={plate_pitch} ind={plate_ind}
xplate_n2     metal3_n1    metal4_n1    metal5_n1    top1_n1      metal3_n2    metal4_n2    metal5_n2    top1_n2      plate len={plate_pitch} ind={plate_ind}
xplate_n3     metal3_n2    metal4_n2    metal5_n2    top1_n2      metal3_n3    metal4_n3    metal5_n3    top1_n3      plate len={plate_pitch} ind={plate_ind}
xplate_n4     metal3_n3    metal4_n3    metal5_n3    top1_n3      metal3_n4    metal4_n4    metal5_n4    top1_n4      plate len={plate_pitch} ind={plate_ind/2}
xplate_n5     metal3_n4    metal4_n4    metal5_n4    top1_n4      metal3_n5    metal4_n5    metal5_n5    top1_n5      plate_return len={plate_pitch}
xplate_n6     metal3_n5    metal4_n5    metal5_n5    top1_n5      metal3_n6    metal4_n6    metal5_n6    top1_n6      plate_return len={plate_pitch}
xplate_n7     metal3_n6    metal4_n6    metal5_n6    top1_n6      metal3_n7    metal4_n7    metal5_n7    top1_n7      plate_return len={plate_pitch}

* plate ends, where the ground columns tie its layers
xplate_pe     metal3_p7    metal4_p7    metal5_p7    top1_p7      gnd          gnd          gnd          gnd          plate_return len={plate_outer}
xplate_ne     metal3_n7    metal4_n7    metal5_n7    top1_n7      gnd          gnd          gnd          gnd          plate_return len={plate_outer}

* common-emitter collector bars
xbar_p1       mp           mid_p1       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p2       mid_p1       mid_p2       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p3       mid_p2       mid_p3       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p4       mid_p3       mid_p4       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p5       mid_p4       mid_p5       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p6       mid_p5       mid_p6       strap        res={midpoint_res} ind={midpoint_ind}
xbar_p7       mid_p6       mid_p7       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n1       mn           mid_n1       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n2       mid_n1       mid_n2       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n3       mid_n2       mid_n3       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n4       mid_n3       mid_n4       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n5       mid_n4       mid_n5       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n6       mid_n5       mid_n6       strap        res={midpoint_res} ind={midpoint_ind}
xbar_n7       mid_n6       mid_n7       strap        res={midpoint_res} ind={midpoint_ind}

* common-emitter collectors to common-base emitters
xlink_p0      mp           cascode_p0   strap        res={link_res} ind={link_ind}
xlink_p1      mid_p1       cascode_p1   strap        res={link_res} ind={link_ind}
xlink_p2      mid_p2       cascode_p2   strap        res={link_res} ind={link_ind}
xlink_p3      mid_p3       cascode_p3   strap        res={link_res} ind={link_ind}
xlink_p4      mid_p4       cascode_p4   strap        res={link_res} ind={link_ind}
xlink_p5      mid_p5       cascode_p5   strap        res={link_res} ind={link_ind}
xlink_p6      mid_p6       cascode_p6   strap        res={link_res} ind={link_ind}
xlink_p7      mid_p7       cascode_p7   strap        res={link_res} ind={link_ind}
xlink_n0      mn           cascode_n0   strap        res={link_res} ind={link_ind}
xlink_n1      mid_n1       cascode_n1   strap        res={link_res} ind={link_ind}
xlink_n2      mid_n2       cascode_n2   strap        res={link_res} ind={link_ind}
xlink_n3      mid_n3       cascode_n3   strap        res={link_res} ind={link_ind}
xlink_n4      mid_n4       cascode_n4   strap        res={link_res} ind={link_ind}
xlink_n5      mid_n5       cascode_n5   strap        res={link_res} ind={link_ind}
xlink_n6      mid_n6       cascode_n6   strap        res={link_res} ind={link_ind}
xlink_n7      mid_n7       cascode_n7   strap        res={link_res} ind={link_ind}

* common-base units
XQ17          collector_p0 cbp          cascode_p0   gnd          npn13G2 Nx=1
XQ18          collector_p1 cbp          cascode_p1   gnd          npn13G2 Nx=1
XQ19          collector_p2 cbp          cascode_p2   gnd          npn13G2 Nx=1
XQ20          collector_p3 cbp          cascode_p3   gnd          npn13G2 Nx=1
XQ21          collector_p4 cbp          cascode_p4   gnd          npn13G2 Nx=1
XQ22          collector_p5 cbp          cascode_p5   gnd          npn13G2 Nx=1
XQ23          collector_p6 cbp          cascode_p6   gnd          npn13G2 Nx=1
XQ24          collector_p7 cbp          cascode_p7   gnd          npn13G2 Nx=1
XQ25          collector_n0 cbn          cascode_n0   gnd          npn13G2 Nx=1
XQ26          collector_n1 cbn          cascode_n1   gnd          npn13G2 Nx=1
XQ27          collector_n2 cbn          cascode_n2   gnd          npn13G2 Nx=1
XQ28          collector_n3 cbn          cascode_n3   gnd          npn13G2 Nx=1
XQ29          collector_n4 cbn          cascode_n4   gnd          npn13G2 Nx=1
XQ30          collector_n5 cbn          cascode_n5   gnd          npn13G2 Nx=1
XQ31          collector_n6 cbn          cascode_n6   gnd          npn13G2 Nx=1
XQ32          collector_n7 cbn          cascode_n7   gnd          npn13G2 Nx=1

* collector stacks
xriser_p0     collector_p0 bus_p0       strap        res={riser_res} ind={riser_ind}
xriser_p1     collector_p1 bus_p1       strap        res={riser_res} ind={riser_ind}
xriser_p2     collector_p2 bus_p2       strap        res={riser_res} ind={riser_ind}
xriser_p3     collector_p3 bus_p3       strap        res={riser_res} ind={riser_ind}
xriser_p4     collector_p4 bus_p4       strap        res={riser_res} ind={riser_ind}
xriser_p5     collector_p5 bus_p5       strap        res={riser_res} ind={riser_ind}
xriser_p6     collector_p6 bus_p6       strap        res={riser_res} ind={riser_ind}
xriser_p7     collector_p7 bus_p7       strap        res={riser_res} ind={riser_ind}
xriser_n0     collector_n0 bus_n0       strap        res={riser_res} ind={riser_ind}
xriser_n1     collector_n1 bus_n1       strap        res={riser_res} ind={riser_ind}
xriser_n2     collector_n2 bus_n2       strap        res={riser_res} ind={riser_ind}
xriser_n3     collector_n3 bus_n3       strap        res={riser_res} ind={riser_ind}
xriser_n4     collector_n4 bus_n4       strap        res={riser_res} ind={riser_ind}
xriser_n5     collector_n5 bus_n5       strap        res={riser_res} ind={riser_ind}
xriser_n6     collector_n6 bus_n6       strap        res={riser_res} ind={riser_ind}
xriser_n7     collector_n7 bus_n7       strap        res={riser_res} ind={riser_ind}

* collector buses, into the output lanes between units 0 and 1
xbus_p6       bus_p7       bus_p6       strap        res={bus_res} ind={bus_ind}
xbus_p5       bus_p6       bus_p5       strap        res={bus_res} ind={bus_ind}
xbus_p4       bus_p5       bus_p4       strap        res={bus_res} ind={bus_ind}
xbus_p3       bus_p4       bus_p3       strap        res={bus_res} ind={bus_ind}
xbus_p2       bus_p3       bus_p2       strap        res={bus_res} ind={bus_ind}
xbus_p1       bus_p2       bus_p1       strap        res={bus_res} ind={bus_ind}
xlane_p1      bus_p1       outp         strap        res={bus_unit1_res} ind={bus_unit1_ind}
xlane_p0      bus_p0       outp         strap        res={bus_unit0_res} ind={bus_unit0_ind}
xbus_n6       bus_n7       bus_n6       strap        res={bus_res} ind={bus_ind}
xbus_n5       bus_n6       bus_n5       strap        res={bus_res} ind={bus_ind}
xbus_n4       bus_n5       bus_n4       strap        res={bus_res} ind={bus_ind}
xbus_n3       bus_n4       bus_n3       strap        res={bus_res} ind={bus_ind}
xbus_n2       bus_n3       bus_n2       strap        res={bus_res} ind={bus_ind}
xbus_n1       bus_n2       bus_n1       strap        res={bus_res} ind={bus_ind}
xlane_n1      bus_n1       outn         strap        res={bus_unit1_res} ind={bus_unit1_ind}
xlane_n0      bus_n0       outn         strap        res={bus_unit0_res} ind={bus_unit0_ind}

* quad ballasts, landing on the base bus beside units 5 and 6 (36 to 45 um)
XR1           vbp          base_p5      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR11          vbp          base_p5      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR12          vbp          base_p6      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR13          vbp          base_p6      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR2           vbn          base_n5      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR21          vbn          base_n5      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR22          vbn          base_n6      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0
XR23          vbn          base_n6      gnd          rppd w=2e-6 l=1.865e-6 m=1 b=0

* cascode divider and base feeds
XR3           vcc          vcasc        gnd          rppd w=2e-6 l=3.73e-6 m=1 b=0
XR4           vcasc        gnd          gnd          rppd w=2e-6 l=14.94e-6 m=1 b=0
XR5           vcasc        cbp          gnd          rppd w=2e-6 l=1.27e-6 m=1 b=0
XR6           vcasc        cbn          gnd          rppd w=2e-6 l=1.27e-6 m=1 b=0

* cascode base bypasses
XC1           cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC11          cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC12          cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC13          cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC14          cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC15          cbp          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC2           cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC21          cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC22          cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC23          cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC24          cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6
XC25          cbn          gnd          gnd          cap_rfcmim w=10.5e-6 l=10.5e-6 wfeed=5e-6

.ends output_quad
