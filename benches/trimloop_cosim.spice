* Trim loop logic for mixed-signal benches: the flow's netlist on the kit's cell models in Icarus
* The deck's folder must hold trimloop.vvp, compiled from the flow's netlist.
.subckt trimloop CLK EN PG CAL T3 T2 T1 T0 CQ3 CQ2 CQ1 CQ0 HG CMP TRIM3 TRIM2 TRIM1 TRIM0 TH AZ LAT CEN DONE
+ Q3 Q2 Q1 Q0 LNA_HG VDD VSS

* inputs, at half the nominal supply
Ainputs [%vd(CLK VSS) %vd(EN VSS) %vd(PG VSS) %vd(CAL VSS) %vd(T3 VSS) %vd(T2 VSS) %vd(T1 VSS) %vd(T0 VSS)
+ %vd(CQ3 VSS) %vd(CQ2 VSS) %vd(CQ1 VSS) %vd(CQ0 VSS) %vd(HG VSS) %vd(CMP VSS)]
+ [dclk den dpg dcal dt3 dt2 dt1 dt0 dcq3 dcq2 dcq1 dcq0 dhg dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* cells
Acells [dclk den dpg dcal dt3 dt2 dt1 dt0 dcq3 dcq2 dcq1 dcq0 dhg dcmp]
+ [dtrim3 dtrim2 dtrim1 dtrim0 dth daz dlat dcen ddone dq3 dq2 dq1 dq0 dlna_hg] logic_cells
.model logic_cells d_cosim simulation="ivlng" sim_args=["trimloop.vvp"]

* outputs
* The bridges give levels of 0 and 1, and each output follows the supply through its
* own source, so that the code and strobes ramp with VDD as the cells' outputs would.
Aoutputs [dtrim3 dtrim2 dtrim1 dtrim0 dth daz dlat dcen ddone dq3 dq2 dq1 dq0 dlna_hg]
+ [ltrim3 ltrim2 ltrim1 ltrim0 lth laz llat lcen ldone lq3 lq2 lq1 lq0 llna_hg] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=100p t_fall=100p
BTRIM3 otrim3 VSS V = V(ltrim3) * V(VDD, VSS)
BTRIM2 otrim2 VSS V = V(ltrim2) * V(VDD, VSS)
BTRIM1 otrim1 VSS V = V(ltrim1) * V(VDD, VSS)
BTRIM0 otrim0 VSS V = V(ltrim0) * V(VDD, VSS)
BTH oth VSS V = V(lth) * V(VDD, VSS)
BAZ oaz VSS V = V(laz) * V(VDD, VSS)
BLAT olat VSS V = V(llat) * V(VDD, VSS)
BCEN ocen VSS V = V(lcen) * V(VDD, VSS)
BDONE odone VSS V = V(ldone) * V(VDD, VSS)
BQ3 oq3 VSS V = V(lq3) * V(VDD, VSS)
BQ2 oq2 VSS V = V(lq2) * V(VDD, VSS)
BQ1 oq1 VSS V = V(lq1) * V(VDD, VSS)
BQ0 oq0 VSS V = V(lq0) * V(VDD, VSS)
BLNA_HG olna_hg VSS V = V(llna_hg) * V(VDD, VSS)

* drive strength of a small cell
RTRIM3 otrim3 TRIM3 1k
RTRIM2 otrim2 TRIM2 1k
RTRIM1 otrim1 TRIM1 1k
RTRIM0 otrim0 TRIM0 1k
RTH oth TH 1k
RAZ oaz AZ 1k
RLAT olat LAT 1k
RCEN ocen CEN 1k
RDONE odone DONE 1k
RQ3 oq3 Q3 1k
RQ2 oq2 Q2 1k
RQ1 oq1 Q1 1k
RQ0 oq0 Q0 1k
RLNA_HG olna_hg LNA_HG 1k
.ends trimloop
