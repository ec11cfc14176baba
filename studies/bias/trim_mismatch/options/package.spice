* package, written by bin/lysq package from designs/lna_uwb/spec.tcl
* Each wire's inductor starts at its die pad, so the dots of every K element lie on the die edge.
* The src downbonds land on a node of their own, not on the grounded paddle, so that the off-chip L_s can sit between them and ground.
* ngspice knows no pi in expressions, so 2 pi is written as a number.
.subckt package source load supply supply_buf rf_in src rf_out vdd vdd_buf vss lg=2.44482e-09 ls=4.65557e-10 f0=3.937e+09
Lg source lg_loss {lg-9.74999e-10}
Rg lg_loss rf_in_lead {6.28319*f0*(lg-9.74999e-10)/30}
Lrf_in rf_in rf_in_wire 9.74999e-10
Rrf_in rf_in_wire rf_in_lead 0.287138
Lsrc1 src src_wire1 3.65687e-10
Rsrc1 src_wire1 src_landing 0.130517
Lsrc2 src src_wire2 3.65687e-10
Rsrc2 src_wire2 src_landing 0.130517
Lsrc3 src src_wire3 3.65687e-10
Rsrc3 src_wire3 src_landing 0.130517
Lsrc4 src src_wire4 3.65687e-10
Rsrc4 src_wire4 src_landing 0.130517
Ksrc1_2 Lsrc1 Lsrc2 0.321276
Ksrc1_3 Lsrc1 Lsrc3 0.196235
Ksrc1_4 Lsrc1 Lsrc4 0.14013
Ksrc2_3 Lsrc2 Lsrc3 0.321276
Ksrc2_4 Lsrc2 Lsrc4 0.196235
Ksrc3_4 Lsrc3 Lsrc4 0.321276
Ls src_landing ls_loss {ls-1.58773e-10}
Rs ls_loss 0 {6.28319*f0*(ls-1.58773e-10)/30}
Krf_in_src1 Lrf_in Lsrc1 0.301133
Lvdd vdd vdd_wire 9.74999e-10
Rvdd vdd_wire supply 0.287138
Lvdd_buf vdd_buf vdd_buf_wire 9.74999e-10
Rvdd_buf vdd_buf_wire supply_buf 0.287138
Lrf_out rf_out rf_out_wire 9.74999e-10
Rrf_out rf_out_wire load 0.287138
Lvss1 vss vss_wire1 3.65687e-10
Rvss1 vss_wire1 0 0.130517
Lvss2 vss vss_wire2 3.65687e-10
Rvss2 vss_wire2 0 0.130517
Lvss3 vss vss_wire3 3.65687e-10
Rvss3 vss_wire3 0 0.130517
Lvss4 vss vss_wire4 3.65687e-10
Rvss4 vss_wire4 0 0.130517
Lvss5 vss vss_wire5 3.65687e-10
Rvss5 vss_wire5 0 0.130517
Lvss6 vss vss_wire6 3.65687e-10
Rvss6 vss_wire6 0 0.130517
Lvss7 vss vss_wire7 3.65687e-10
Rvss7 vss_wire7 0 0.130517
Lvss8 vss vss_wire8 3.65687e-10
Rvss8 vss_wire8 0 0.130517
Lvss9 vss vss_wire9 3.65687e-10
Rvss9 vss_wire9 0 0.130517
Lvss10 vss vss_wire10 3.65687e-10
Rvss10 vss_wire10 0 0.130517
Lvss11 vss vss_wire11 3.65687e-10
Rvss11 vss_wire11 0 0.130517
Lvss12 vss vss_wire12 3.65687e-10
Rvss12 vss_wire12 0 0.130517
Kvss1_2 Lvss1 Lvss2 0.321276
Kvss1_3 Lvss1 Lvss3 0.196235
Kvss1_4 Lvss1 Lvss4 0.14013
Kvss1_5 Lvss1 Lvss5 0.108409
Kvss1_6 Lvss1 Lvss6 0.0881545
Kvss1_7 Lvss1 Lvss7 0.0741663
Kvss1_8 Lvss1 Lvss8 0.0639548
Kvss1_9 Lvss1 Lvss9 0.0561861
Kvss1_10 Lvss1 Lvss10 0.0500839
Kvss1_11 Lvss1 Lvss11 0.0451677
Kvss1_12 Lvss1 Lvss12 0.0411243
Kvss2_3 Lvss2 Lvss3 0.321276
Kvss2_4 Lvss2 Lvss4 0.196235
Kvss2_5 Lvss2 Lvss5 0.14013
Kvss2_6 Lvss2 Lvss6 0.108409
Kvss2_7 Lvss2 Lvss7 0.0881545
Kvss2_8 Lvss2 Lvss8 0.0741663
Kvss2_9 Lvss2 Lvss9 0.0639548
Kvss2_10 Lvss2 Lvss10 0.0561861
Kvss2_11 Lvss2 Lvss11 0.0500839
Kvss2_12 Lvss2 Lvss12 0.0451677
Kvss3_4 Lvss3 Lvss4 0.321276
Kvss3_5 Lvss3 Lvss5 0.196235
Kvss3_6 Lvss3 Lvss6 0.14013
Kvss3_7 Lvss3 Lvss7 0.108409
Kvss3_8 Lvss3 Lvss8 0.0881545
Kvss3_9 Lvss3 Lvss9 0.0741663
Kvss3_10 Lvss3 Lvss10 0.0639548
Kvss3_11 Lvss3 Lvss11 0.0561861
Kvss3_12 Lvss3 Lvss12 0.0500839
Kvss4_5 Lvss4 Lvss5 0.321276
Kvss4_6 Lvss4 Lvss6 0.196235
Kvss4_7 Lvss4 Lvss7 0.14013
Kvss4_8 Lvss4 Lvss8 0.108409
Kvss4_9 Lvss4 Lvss9 0.0881545
Kvss4_10 Lvss4 Lvss10 0.0741663
Kvss4_11 Lvss4 Lvss11 0.0639548
Kvss4_12 Lvss4 Lvss12 0.0561861
Kvss5_6 Lvss5 Lvss6 0.321276
Kvss5_7 Lvss5 Lvss7 0.196235
Kvss5_8 Lvss5 Lvss8 0.14013
Kvss5_9 Lvss5 Lvss9 0.108409
Kvss5_10 Lvss5 Lvss10 0.0881545
Kvss5_11 Lvss5 Lvss11 0.0741663
Kvss5_12 Lvss5 Lvss12 0.0639548
Kvss6_7 Lvss6 Lvss7 0.321276
Kvss6_8 Lvss6 Lvss8 0.196235
Kvss6_9 Lvss6 Lvss9 0.14013
Kvss6_10 Lvss6 Lvss10 0.108409
Kvss6_11 Lvss6 Lvss11 0.0881545
Kvss6_12 Lvss6 Lvss12 0.0741663
Kvss7_8 Lvss7 Lvss8 0.321276
Kvss7_9 Lvss7 Lvss9 0.196235
Kvss7_10 Lvss7 Lvss10 0.14013
Kvss7_11 Lvss7 Lvss11 0.108409
Kvss7_12 Lvss7 Lvss12 0.0881545
Kvss8_9 Lvss8 Lvss9 0.321276
Kvss8_10 Lvss8 Lvss10 0.196235
Kvss8_11 Lvss8 Lvss11 0.14013
Kvss8_12 Lvss8 Lvss12 0.108409
Kvss9_10 Lvss9 Lvss10 0.321276
Kvss9_11 Lvss9 Lvss11 0.196235
Kvss9_12 Lvss9 Lvss12 0.14013
Kvss10_11 Lvss10 Lvss11 0.321276
Kvss10_12 Lvss10 Lvss12 0.196235
Kvss11_12 Lvss11 Lvss12 0.321276
Crf_in rf_in vss 5e-14
Csrc1 src vss 5e-14
Csrc2 src vss 5e-14
Csrc3 src vss 5e-14
Csrc4 src vss 5e-14
Crf_out rf_out vss 5e-14
.ends package
