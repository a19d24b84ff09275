* dac_array: unit MIM array of the first integrator
.subckt dac_array cpp0 cpp1 cpp2 cpp3 fpp0 fpp1 fpp2 fpp3 fpp4 fpp5 fpp6 csbp topp ciap cibp
+ cpn0 cpn1 cpn2 cpn3 fpn0 fpn1 fpn2 fpn3 fpn4 fpn5 fpn6 csbn topn cian cibn vss
* One instance a unit, because copies made with mult share a single mismatch draw. The top
* plate (c0) faces the summing side.

* side p, coarse elements
XCp0_0 topp cpp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp0_1 topp cpp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp0_2 topp cpp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp0_3 topp cpp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp1_0 topp cpp1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp1_1 topp cpp1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp1_2 topp cpp1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp1_3 topp cpp1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp2_0 topp cpp2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp2_1 topp cpp2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp2_2 topp cpp2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp2_3 topp cpp2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp3_0 topp cpp3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp3_1 topp cpp3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp3_2 topp cpp3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCp3_3 topp cpp3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side p, fine elements
XFp0 topp fpp0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp1 topp fpp1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp2 topp fpp2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp3 topp fpp3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp4 topp fpp4 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp5 topp fpp5 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFp6 topp fpp6 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side p, Cs
XSp0 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp1 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp2 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp3 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp4 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp5 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp6 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp7 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp8 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp9 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp10 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp11 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp12 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp13 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSp14 topp csbp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side p, Ci1
XIp0 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp1 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp2 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp3 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp4 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp5 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp6 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp7 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp8 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp9 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp10 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp11 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp12 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp13 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIp14 ciap cibp sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1

* side n, coarse elements
XCn0_0 topn cpn0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn0_1 topn cpn0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn0_2 topn cpn0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn0_3 topn cpn0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn1_0 topn cpn1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn1_1 topn cpn1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn1_2 topn cpn1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn1_3 topn cpn1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn2_0 topn cpn2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn2_1 topn cpn2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn2_2 topn cpn2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn2_3 topn cpn2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn3_0 topn cpn3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn3_1 topn cpn3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn3_2 topn cpn3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XCn3_3 topn cpn3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side n, fine elements
XFn0 topn fpn0 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn1 topn fpn1 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn2 topn fpn2 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn3 topn fpn3 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn4 topn fpn4 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn5 topn fpn5 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XFn6 topn fpn6 sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side n, Cs
XSn0 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn1 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn2 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn3 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn4 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn5 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn6 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn7 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn8 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn9 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn10 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn11 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn12 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn13 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XSn14 topn csbn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
* side n, Ci1
XIn0 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn1 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn2 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn3 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn4 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn5 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn6 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn7 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn8 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn9 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn10 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn11 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn12 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn13 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
XIn14 cian cibn sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 mult=1
.ends dac_array
