* Receiver devices in the style of Magic's extraction, for the crossing bench's tests
* One finger of each schematic device on its own net pieces, two of the main clamp, a resistor and a
* device line continued on a second line. No wiring parasitics.
.subckt tapline_rx_1 A Y VDD VSS VSSD
X0 clamp_gate__a_1119_350t2 clamp_gate__a_1119_350t1 up_mid__a_2346_210t0 VSS__label0xt0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 VSS__label0xt3 up_mid__a_2346_210t2 up_mid__a_2346_210t1 VSS__label0xt2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 clamp_gate__a_1119_350t5 down_mid__a_2346_810t2 down_mid VSS__label0xt0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 gate__a_116_1566t5 reverse_gate VSS__label0xt6 VSS__label0xt5 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X10 stack_n__a_704_1640t0 mid VDD__label2xt2 VSS__label0xt27 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X11 VSS__label0xt35 VSS__label0xt34 down_mid__a_2346_810t0 VSS__label0xt2 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 gate__a_116_1566t0 A__label5xt0 VSS__label0xt31 rppd l=6.6u w=1u b=0 postsim=1
X15 mid__a_926_1600t1 gate stack_p__a_704_1924t4 VDD__label2xt0 sg13_lv_pmos ad=0.133p pd=1.08u as=0.238p ps=2.08u w=0.7u l=0.13u pre_layout=0
X17 gate__a_116_1566t1 clamp_gate VSS__label0xt11 VSS__label0xt12 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X19 Y__label7xt1 mid VDD__label2xt1 VDD__label2xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X20 VSS__label0xt24 mid stack_p__a_704_1924t0 VDD__label2xt0 sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X21 mid__a_926_1600t0 gate stack_n__a_704_1640t1 VSS__label0xt30 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X22 VSS__label0xt14 clamp_gate gate__a_116_1566t1 VSS__label0xt13 sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X29 Y__label7xt0 mid VSS__label0xt26 VSS__label0xt25 sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X34 stack_n gate VSS__label0xt29 VSS__label0xt28
+ sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X35 stack_p gate VDD__label2xt3 VDD__label2xt0 sg13_lv_pmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
R1 gate__a_116_1566t0 gate__a_116_1566t1 12.5
C1 clamp_gate VSS__label0xt11 0.2f
.ends tapline_rx_1
