* Bench supplies, references and clock sources

* Supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vdd}

* Supply the bench's back-end apart, so that stage figures leave it out
vvdd_backend vdd_backend 0 {vdd}

* References and common mode through 10 ohm with bench decoupling
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
crefp vrefp 0 2n
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
crefn vrefn 0 2n
vcm_source vcm_source 0 {vcm}
rcm vcm_source vcm 10
ccm vcm 0 2n

* Clock and controls through 50 ohm
vclk_source clk_source 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_source clk 50
* Pulse rst_n low from high
* The d_cosim model acts only on an edge, so an rst_n that is low from time zero would leave
* its registers at zero, unreset. The pulse resets the model and the kit cells alike.
vrst_source rst_source 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
rrst rst_source rst_n 50
vdither_source dither_source 0 {vdd}
rdither dither_source dither_en 50
