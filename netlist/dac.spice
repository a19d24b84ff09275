* dac: element switches of the segmented DAC
.subckt dac sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 p1d p1db p2d p2db vrefp vrefn vcm
+ cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 vdd vss

* coarse elements
XC0 sel0 p1d p1db p2d p2db vrefp vrefn vcm cpp0 cpn0 vdd vss dac_switch
XC1 sel1 p1d p1db p2d p2db vrefp vrefn vcm cpp1 cpn1 vdd vss dac_switch
XC2 sel2 p1d p1db p2d p2db vrefp vrefn vcm cpp2 cpn2 vdd vss dac_switch
XC3 sel3 p1d p1db p2d p2db vrefp vrefn vcm cpp3 cpn3 vdd vss dac_switch

* fine elements
XF0 sel4 p1d p1db p2d p2db vrefp vrefn vcm fpp0 fpn0 vdd vss dac_switch
XF1 sel5 p1d p1db p2d p2db vrefp vrefn vcm fpp1 fpn1 vdd vss dac_switch
XF2 sel6 p1d p1db p2d p2db vrefp vrefn vcm fpp2 fpn2 vdd vss dac_switch
XF3 sel7 p1d p1db p2d p2db vrefp vrefn vcm fpp3 fpn3 vdd vss dac_switch
XF4 sel8 p1d p1db p2d p2db vrefp vrefn vcm fpp4 fpn4 vdd vss dac_switch
XF5 sel9 p1d p1db p2d p2db vrefp vrefn vcm fpp5 fpn5 vdd vss dac_switch
XF6 sel10 p1d p1db p2d p2db vrefp vrefn vcm fpp6 fpn6 vdd vss dac_switch
.ends dac
