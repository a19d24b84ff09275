# Crossed corners

Each block's shortest bench runs once, on the schematic and without mismatch samples, at the
corners that no CI configuration visits. Signoff judges every run against the rows that hold
that bench in CI, and the result column is its verdict. The suffixes rclo and rchi mark the
kit's resistors and capacitors at their low or high corner against the transistors' process.

| Block | Case | Figure | Limit | Result | Run |
|---|---|---|---|---|---|
| ota1 | ff_1v62_85 | ota1_gain 67.944 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_85 |
| ota1 | ff_1v62_85 | ota1_pm 72.013 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_85 |
| ota1 | ff_1v62_85 | ota1_sat 75.106 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_85 |
| ota1 | ff_1v62_m40 | ota1_gain 66.947 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_m40 |
| ota1 | ff_1v62_m40 | ota1_pm 67.882 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_m40 |
| ota1 | ff_1v62_m40 | ota1_sat 60.819 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ff_1v62_m40 |
| ota1 | ss_1v62_85 | ota1_gain 68.625 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_85 |
| ota1 | ss_1v62_85 | ota1_pm 72.719 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_85 |
| ota1 | ss_1v62_85 | ota1_sat 73.485 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_85 |
| ota1 | ss_1v98_m40 | ota1_gain 68.016 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ss_1v98_m40 |
| ota1 | ss_1v98_m40 | ota1_pm 67.736 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ss_1v98_m40 |
| ota1 | ss_1v98_m40 | ota1_sat 61.141 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ss_1v98_m40 |
| ota1 | tt_1v62_85 | ota1_gain 68.348 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_tt_1v62_85 |
| ota1 | tt_1v62_85 | ota1_pm 72.198 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_tt_1v62_85 |
| ota1 | tt_1v62_85 | ota1_sat 73.956 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_tt_1v62_85 |
| ota1 | sf_1v62_m40 | ota1_gain 67.013 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_sf_1v62_m40 |
| ota1 | sf_1v62_m40 | ota1_pm 66.969 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_sf_1v62_m40 |
| ota1 | sf_1v62_m40 | ota1_sat 57.217 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_sf_1v62_m40 |
| ota1 | fs_1v62_m40 | ota1_gain 67.092 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_fs_1v62_m40 |
| ota1 | fs_1v62_m40 | ota1_pm 69.595 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_fs_1v62_m40 |
| ota1 | fs_1v62_m40 | ota1_sat 64.115 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_fs_1v62_m40 |
| ota1 | ss_1v62_m40_rclo | ota1_gain 67.218 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_m40_rclo |
| ota1 | ss_1v62_m40_rclo | ota1_pm 67.172 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_m40_rclo |
| ota1 | ss_1v62_m40_rclo | ota1_sat 58.495 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ss_1v62_m40_rclo |
| ota1 | ff_1v98_85_rchi | ota1_gain 68.887 dB | at least 60 | met on the schematic | make crossed, build/crossed/ota1_ff_1v98_85_rchi |
| ota1 | ff_1v98_85_rchi | ota1_pm 72.763 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota1_ff_1v98_85_rchi |
| ota1 | ff_1v98_85_rchi | ota1_sat 78.993 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota1_ff_1v98_85_rchi |
| ota2 | ff_1v62_85 | ota2_pm 71.11 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_85 |
| ota2 | ff_1v62_85 | ota2_sat 63.12 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_85 |
| ota2 | ff_1v62_85 | ota2_gain_hi 54.538 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_85 |
| ota2 | ff_1v62_85 | ota2_gain_lo 54.517 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_85 |
| ota2 | ff_1v62_85 | o2_settle 63.1 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_85 |
| ota2 | ff_1v62_m40 | ota2_pm 64.909 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_m40 |
| ota2 | ff_1v62_m40 | ota2_sat 58.715 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_m40 |
| ota2 | ff_1v62_m40 | ota2_gain_hi 60.967 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_m40 |
| ota2 | ff_1v62_m40 | ota2_gain_lo 60.962 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_m40 |
| ota2 | ff_1v62_m40 | o2_settle 5.8 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ff_1v62_m40 |
| ota2 | ss_1v62_85 | ota2_pm 70.854 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_85 |
| ota2 | ss_1v62_85 | ota2_sat 70.563 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_85 |
| ota2 | ss_1v62_85 | ota2_gain_hi 56.707 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_85 |
| ota2 | ss_1v62_85 | ota2_gain_lo 56.702 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_85 |
| ota2 | ss_1v62_85 | o2_settle 57.6 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_85 |
| ota2 | ss_1v98_m40 | ota2_pm 65.488 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ss_1v98_m40 |
| ota2 | ss_1v98_m40 | ota2_sat 59.523 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v98_m40 |
| ota2 | ss_1v98_m40 | ota2_gain_hi 62.822 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v98_m40 |
| ota2 | ss_1v98_m40 | ota2_gain_lo 62.819 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v98_m40 |
| ota2 | ss_1v98_m40 | o2_settle 5.2 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ss_1v98_m40 |
| ota2 | tt_1v62_85 | ota2_pm 70.81 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_tt_1v62_85 |
| ota2 | tt_1v62_85 | ota2_sat 70.68 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_tt_1v62_85 |
| ota2 | tt_1v62_85 | ota2_gain_hi 55.897 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_tt_1v62_85 |
| ota2 | tt_1v62_85 | ota2_gain_lo 55.888 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_tt_1v62_85 |
| ota2 | tt_1v62_85 | o2_settle 55.9 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_tt_1v62_85 |
| ota2 | sf_1v62_m40 | ota2_pm 64.94 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_sf_1v62_m40 |
| ota2 | sf_1v62_m40 | ota2_sat 55.545 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_sf_1v62_m40 |
| ota2 | sf_1v62_m40 | ota2_gain_hi 61.99 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_sf_1v62_m40 |
| ota2 | sf_1v62_m40 | ota2_gain_lo 61.987 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_sf_1v62_m40 |
| ota2 | sf_1v62_m40 | o2_settle 6.5 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_sf_1v62_m40 |
| ota2 | fs_1v62_m40 | ota2_pm 65.383 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_fs_1v62_m40 |
| ota2 | fs_1v62_m40 | ota2_sat 61.812 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_fs_1v62_m40 |
| ota2 | fs_1v62_m40 | ota2_gain_hi 60.816 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_fs_1v62_m40 |
| ota2 | fs_1v62_m40 | ota2_gain_lo 60.812 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_fs_1v62_m40 |
| ota2 | fs_1v62_m40 | o2_settle 6.1 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_fs_1v62_m40 |
| ota2 | ss_1v62_m40_rclo | ota2_pm 64.287 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_m40_rclo |
| ota2 | ss_1v62_m40_rclo | ota2_sat 56.722 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_m40_rclo |
| ota2 | ss_1v62_m40_rclo | ota2_gain_hi 61.885 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_m40_rclo |
| ota2 | ss_1v62_m40_rclo | ota2_gain_lo 61.882 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_m40_rclo |
| ota2 | ss_1v62_m40_rclo | o2_settle 6.1 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ss_1v62_m40_rclo |
| ota2 | ff_1v98_85_rchi | ota2_pm 72.196 deg | at least 55 | met on the schematic | make crossed, build/crossed/ota2_ff_1v98_85_rchi |
| ota2 | ff_1v98_85_rchi | ota2_sat 73.791 mV | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v98_85_rchi |
| ota2 | ff_1v98_85_rchi | ota2_gain_hi 56.411 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v98_85_rchi |
| ota2 | ff_1v98_85_rchi | ota2_gain_lo 56.387 dB | at least 50 | met on the schematic | make crossed, build/crossed/ota2_ff_1v98_85_rchi |
| ota2 | ff_1v98_85_rchi | o2_settle 61.5 uV | at most 80 | met on the schematic | make crossed, build/crossed/ota2_ff_1v98_85_rchi |
| quant | ff_1v62_85 | quant_thr_nominal 0.072811 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ff_1v62_85 |
| quant | ff_1v62_m40 | quant_thr_nominal 0.077263 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ff_1v62_m40 |
| quant | ss_1v62_85 | quant_thr_nominal 0.17495 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ss_1v62_85 |
| quant | ss_1v98_m40 | quant_thr_nominal 0.10749 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ss_1v98_m40 |
| quant | tt_1v62_85 | quant_thr_nominal 0.11882 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_tt_1v62_85 |
| quant | sf_1v62_m40 | quant_thr_nominal 0.15538 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_sf_1v62_m40 |
| quant | fs_1v62_m40 | quant_thr_nominal 0.1356 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_fs_1v62_m40 |
| quant | ss_1v62_m40_rclo | quant_thr_nominal 0.074205 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ss_1v62_m40_rclo |
| quant | ff_1v98_85_rchi | quant_thr_nominal 0.16399 step | at most 0.4 | met on the schematic | make crossed, build/crossed/quant_ff_1v98_85_rchi |
| comp | ff_1v62_85 | comp_decision 1.7561 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ff_1v62_85 |
| comp | ff_1v62_85 | comp_reset 0.044318 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ff_1v62_85 |
| comp | ff_1v62_m40 | comp_decision 2.41 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ff_1v62_m40 |
| comp | ff_1v62_m40 | comp_reset 0.54336 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ff_1v62_m40 |
| comp | ss_1v62_85 | comp_decision 2.4912 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ss_1v62_85 |
| comp | ss_1v62_85 | comp_reset 0.10125 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ss_1v62_85 |
| comp | ss_1v98_m40 | comp_decision 3.1279 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ss_1v98_m40 |
| comp | ss_1v98_m40 | comp_reset 1.5966 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ss_1v98_m40 |
| comp | tt_1v62_85 | comp_decision 2.083 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_tt_1v62_85 |
| comp | tt_1v62_85 | comp_reset 0.37588 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_tt_1v62_85 |
| comp | sf_1v62_m40 | comp_decision 2.509 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_sf_1v62_m40 |
| comp | sf_1v62_m40 | comp_reset 0.74181 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_sf_1v62_m40 |
| comp | fs_1v62_m40 | comp_decision 3.7087 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_fs_1v62_m40 |
| comp | fs_1v62_m40 | comp_reset 0.80569 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_fs_1v62_m40 |
| comp | ss_1v62_m40_rclo | comp_decision 4.1702 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ss_1v62_m40_rclo |
| comp | ss_1v62_m40_rclo | comp_reset 0.21743 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ss_1v62_m40_rclo |
| comp | ff_1v98_85_rchi | comp_decision 1.4739 ns | at most 20 | met on the schematic | make crossed, build/crossed/comp_ff_1v98_85_rchi |
| comp | ff_1v98_85_rchi | comp_reset 1.0254 uV | at most 40 | met on the schematic | make crossed, build/crossed/comp_ff_1v98_85_rchi |
| sw | ff_1v62_85 | sw_settle 1.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_85 |
| sw | ff_1v62_85 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_85 |
| sw | ff_1v62_m40 | sw_settle 1.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_m40 |
| sw | ff_1v62_m40 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_m40 |
| sw | ss_1v62_85 | sw_settle 1.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ss_1v62_85 |
| sw | ss_1v62_85 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ss_1v62_85 |
| sw | ss_1v98_m40 | sw_settle 0.5 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ss_1v98_m40 |
| sw | ss_1v98_m40 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ss_1v98_m40 |
| sw | tt_1v62_85 | sw_settle 0.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_tt_1v62_85 |
| sw | tt_1v62_85 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_tt_1v62_85 |
| sw | sf_1v62_m40 | sw_settle 2.5 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_sf_1v62_m40 |
| sw | sf_1v62_m40 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_sf_1v62_m40 |
| sw | fs_1v62_m40 | sw_settle 1.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_fs_1v62_m40 |
| sw | fs_1v62_m40 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_fs_1v62_m40 |
| sw | ss_1v62_m40_rclo | sw_settle 2.5 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ss_1v62_m40_rclo |
| sw | ss_1v62_m40_rclo | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ss_1v62_m40_rclo |
| sw | ff_1v98_85_rchi | sw_settle 2.875 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ff_1v98_85_rchi |
| sw | ff_1v98_85_rchi | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ff_1v98_85_rchi |
| clkgen | ff_1v62_85 | clk_nonoverlap_12 8.126 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_nonoverlap_21 8.131 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_early_1 2.94 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_early_2 2.933 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_sel_margin 170.45 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_m40 | clk_nonoverlap_12 7.685 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_m40 |
| clkgen | ff_1v62_m40 | clk_nonoverlap_21 7.666 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_m40 |
| clkgen | ff_1v62_m40 | clk_early_1 2.701 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_m40 |
| clkgen | ff_1v62_m40 | clk_early_2 2.714 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_m40 |
| clkgen | ff_1v62_m40 | clk_sel_margin 187.58 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_m40 |
| clkgen | ss_1v62_85 | clk_nonoverlap_12 12.724 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_85 |
| clkgen | ss_1v62_85 | clk_nonoverlap_21 12.729 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_85 |
| clkgen | ss_1v62_85 | clk_early_1 4.649 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_85 |
| clkgen | ss_1v62_85 | clk_early_2 4.65 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_85 |
| clkgen | ss_1v62_85 | clk_sel_margin 91.356 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_85 |
| clkgen | ss_1v98_m40 | clk_nonoverlap_12 11.433 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_nonoverlap_21 11.44 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_early_1 4.037 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_early_2 4.054 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_sel_margin 149.56 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | tt_1v62_85 | clk_nonoverlap_12 10.326 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_tt_1v62_85 |
| clkgen | tt_1v62_85 | clk_nonoverlap_21 10.32 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_tt_1v62_85 |
| clkgen | tt_1v62_85 | clk_early_1 3.74 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_tt_1v62_85 |
| clkgen | tt_1v62_85 | clk_early_2 3.749 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_tt_1v62_85 |
| clkgen | tt_1v62_85 | clk_sel_margin 135.19 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_tt_1v62_85 |
| clkgen | sf_1v62_m40 | clk_nonoverlap_12 10.085 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_sf_1v62_m40 |
| clkgen | sf_1v62_m40 | clk_nonoverlap_21 10.089 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_sf_1v62_m40 |
| clkgen | sf_1v62_m40 | clk_early_1 3.578 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_sf_1v62_m40 |
| clkgen | sf_1v62_m40 | clk_early_2 3.568 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_sf_1v62_m40 |
| clkgen | sf_1v62_m40 | clk_sel_margin 153.76 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_sf_1v62_m40 |
| clkgen | fs_1v62_m40 | clk_nonoverlap_12 9.795 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_fs_1v62_m40 |
| clkgen | fs_1v62_m40 | clk_nonoverlap_21 9.797 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_fs_1v62_m40 |
| clkgen | fs_1v62_m40 | clk_early_1 3.515 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_fs_1v62_m40 |
| clkgen | fs_1v62_m40 | clk_early_2 3.512 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_fs_1v62_m40 |
| clkgen | fs_1v62_m40 | clk_sel_margin 152.07 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_fs_1v62_m40 |
| clkgen | ss_1v62_m40_rclo | clk_nonoverlap_12 8.003 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_m40_rclo |
| clkgen | ss_1v62_m40_rclo | clk_nonoverlap_21 7.983 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_m40_rclo |
| clkgen | ss_1v62_m40_rclo | clk_early_1 2.904 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_m40_rclo |
| clkgen | ss_1v62_m40_rclo | clk_early_2 2.917 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_m40_rclo |
| clkgen | ss_1v62_m40_rclo | clk_sel_margin 166.57 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v62_m40_rclo |
| clkgen | ff_1v98_85_rchi | clk_nonoverlap_12 12.732 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v98_85_rchi |
| clkgen | ff_1v98_85_rchi | clk_nonoverlap_21 12.742 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v98_85_rchi |
| clkgen | ff_1v98_85_rchi | clk_early_1 4.482 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v98_85_rchi |
| clkgen | ff_1v98_85_rchi | clk_early_2 4.469 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v98_85_rchi |
| clkgen | ff_1v98_85_rchi | clk_sel_margin 134.04 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v98_85_rchi |
