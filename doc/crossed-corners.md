# Crossed corners

Each block's shortest bench runs once, on the schematic and without mismatch samples, at the
corners that no CI configuration visits. Signoff judges every run against the rows that hold
that bench in CI, and the result column is its verdict. The suffixes rclo and rchi mark the
kit's resistors and capacitors at their low or high corner against the transistors' process.

| Block | Case | Figure | Limit | Result | Run |
|---|---|---|---|---|---|
| sw | ff_1v62_85 | sw_settle 1.25 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_85 |
| sw | ff_1v62_85 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ff_1v62_85 |
| sw | ss_1v98_m40 | sw_settle 0.5 ppm FS | at most 100 | met on the schematic | make crossed, build/crossed/sw_ss_1v98_m40 |
| sw | ss_1v98_m40 | boot_stress 1 x vdd | at most 1 | met on the schematic | make crossed, build/crossed/sw_ss_1v98_m40 |
| clkgen | ff_1v62_85 | clk_nonoverlap_12 8.126 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_nonoverlap_21 8.131 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_early_1 2.94 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_early_2 2.933 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ff_1v62_85 | clk_sel_margin 204.78 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ff_1v62_85 |
| clkgen | ss_1v98_m40 | clk_nonoverlap_12 11.433 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_nonoverlap_21 11.452 ns | at least 5, at most 15 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_early_1 4.037 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_early_2 4.053 ns | at least 2, at most 5 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
| clkgen | ss_1v98_m40 | clk_sel_margin 199.01 ns | at least 50 | met on the schematic | make crossed, build/crossed/clkgen_ss_1v98_m40 |
