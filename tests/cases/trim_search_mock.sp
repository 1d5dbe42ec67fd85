trim search on a stand-in macro whose bias is a known function of the code
* The test fills in @PDK_ROOT@, @SENSE@, @OFFSET@ and @IREF@.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp -40
.param vdd=1.8

* the reference's output device, at the path the search expects
.subckt ref_stand_in vdd vss
iref vdd drain @IREF@
xmn8c drain drain vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends ref_stand_in

.subckt open_stand_in trim0 trim1 trim2 trim3 vbias_test vdd vss
xref vdd vss ref_stand_in
* vbias_test = 0.8 * (1 + offset) * (1 + sense * 0.0226 * (code - 8))
bvb vbias_test vss v = 0.8 * (1 + @OFFSET@) * (1 + @SENSE@ * 0.0226 * (
+ (v(trim0) > v(vdd) / 2) + 2 * (v(trim1) > v(vdd) / 2) + 4 * (v(trim2) > v(vdd) / 2) + 8 * (v(trim3) > v(vdd) / 2) - 8))
.ends open_stand_in

.subckt macro_stand_in trim0 trim1 trim2 trim3 vbias_test vdd vss
xopen trim0 trim1 trim2 trim3 vbias_test vdd vss open_stand_in
.ends macro_stand_in

vsup vdd 0 dc {vdd}
.include @ROOT@/benches/macro_fixture.inc
xdut trim0 trim1 trim2 trim3 vbias_test vdd 0 macro_stand_in

.control
.include @ROOT@/benches/trim_search.inc
echo "search_done = 1"
echo "bias_live = $bias_live"
.endc
.end
