* jinreq_tb: the modulator in its bench surroundings
.param vcm_v=0.8 vcmi_v=0.35 vrefp_v=1.2 vrefn_v=0.4 tclk=781.25n

* references, from a bandgap and buffer in the product
Vrefp vrefp_s 0 {vrefp_v}
Rrefp vrefp_s vrefp 10
Crefp vrefp 0 1n
Vrefn vrefn_s 0 {vrefn_v}
Rrefn vrefn_s vrefn 10
Crefn vrefn 0 1n
Vcm vcm_s 0 {vcm_v}
Rcm vcm_s vcm 10
Ccm vcm 0 1n
Vcmi vcmi_s 0 {vcmi_v}
Rcmi vcmi_s vcmi 10
Ccmi vcmi 0 1n

* input network, driven by Vinp and Vinn of the including deck
Rinp vinp_s vinp 100
Cinp vinp 0 10p
Rinn vinn_s vinn 100
Cinn vinn 0 10p

* clock, and reset released at trst of the including deck
Vclk clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
Rrst rst_s rst_n 50

* bias
* The bias current comes up with the supply, as a reference on the same supply would.
Gbias vdd ibias vdd 0 {10u/vdd}
Rbias vdd ibias 10Meg

* output pin loads
Cy3 y3 0 10f
Cy2 y2 0 10f
Cy1 y1 0 10f
Cy0 y0 0 10f

XDUT vinp vinn vrefp vrefn vcm vcmi ibias clk rst_n y3 y2 y1 y0 vdd 0 jinreq
