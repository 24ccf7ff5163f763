* Deliberately bad test case: the vga netlist of designs/vga.toml with the file cut off inside vga_cmfb

* vga_pair: input pair, 40 fingers a side, 2 rows, written by davga-sizer from its design record
.subckt vga_pair inp inn dp dn sp sn vss
XMINP_1 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_2 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_3 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_4 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_5 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_6 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_7 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_8 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_9 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_10 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_1 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_2 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_3 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_4 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_5 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_6 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_7 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_8 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_9 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_10 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_11 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_12 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_13 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_14 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_15 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_16 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_17 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_18 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_19 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_20 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_11 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_12 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_13 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_14 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_15 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_16 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_17 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_18 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_19 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_20 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_21 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_22 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_23 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_24 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_25 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_26 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_27 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_28 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_29 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_30 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_21 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_22 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_23 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_24 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_25 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_26 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_27 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_28 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_29 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_30 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_31 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_32 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_33 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_34 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_35 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_36 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_37 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_38 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_39 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINP_40 dp inp sp vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_31 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_32 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_33 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_34 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_35 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_36 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_37 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_38 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_39 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XMINN_40 dn inn sn vss sky130_fd_pr__nfet_01v8 L=2 W=5
XDUM_1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XDUM_2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XDUM_3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
XDUM_4 vss vss vss vss sky130_fd_pr__nfet_01v8 L=2 W=5
.ends

* one half: MLD, MBST, MOUT and the compensation at d
.subckt vga_half vdd d s out pbias
XMLD_1 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_2 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_3 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_4 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_5 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_6 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_7 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_8 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_9 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_10 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_11 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_12 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_13 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_14 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_15 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_16 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_17 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_18 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_19 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_20 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_21 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_22 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_23 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_24 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_25 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_26 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_27 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_28 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_29 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_30 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_31 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_32 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_33 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_34 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_35 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_36 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_37 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_38 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_39 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMLD_40 d pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMBST_1 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_2 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_3 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_4 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_5 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_6 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_7 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_8 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_9 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMBST_10 s d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_1 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_2 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_3 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_4 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_5 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_6 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_7 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_8 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_9 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_10 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_11 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_12 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_13 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_14 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_15 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_16 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_17 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_18 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_19 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_20 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_21 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_22 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_23 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_24 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_25 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_26 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_27 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_28 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_29 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_30 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_31 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_32 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_33 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_34 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_35 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_36 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_37 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_38 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_39 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_40 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_41 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_42 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_43 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_44 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_45 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_46 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_47 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_48 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_49 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_50 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_51 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_52 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_53 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_54 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_55 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_56 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_57 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_58 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_59 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XMOUT_60 out d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.395
XCCOMP_1 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_2 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_3 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_4 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_5 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_6 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_7 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
XCCOMP_8 d vdd sky130_fd_pr__cap_mim_m3_1 W=24 L=24
.ends

* bias mirrors fed from ibias, and the tail at the centre tap of R1
.subckt vga_bias vdd vss ibias pbias c
XMNREF_1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMNREF_2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_1 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_2 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_3 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_4 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_5 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_6 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_7 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_8 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_9 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_10 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_11 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_12 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_13 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_14 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_15 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_16 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_17 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_18 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_19 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_20 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_21 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_22 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_23 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_24 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_25 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_26 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_27 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_28 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_29 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_30 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_31 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_32 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_33 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_34 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_35 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_36 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_37 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_38 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_39 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_40 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_41 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_42 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_43 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_44 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_45 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_46 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_47 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_48 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_49 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_50 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_51 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_52 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_53 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_54 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_55 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_56 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_57 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_58 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_59 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_60 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_61 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_62 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_63 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_64 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_65 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_66 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_67 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_68 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMTAIL_69 c ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMNPB_1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMNPB_2 pbias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5.705
XMPREF_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMPREF_2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMPREF_3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
XMPREF_4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=7.945
.ends

* common-mode feedback: sense network, PMOS pair, diode loads and the output sinks
.subckt vga_cmfb vdd vss outp outn sp sn ibias pbias cmfb
XRSNS1_1 outp sense1_1 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_2 sense1_1 sense1_2 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_3 sense1_2 sense1_3 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_4 sense1_3 sense1_4 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_5 sense1_4 sense1_5 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_6 sense1_5 sense1_6 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_7 sense1_6 sense1_7 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_8 sense1_7 sense1_8 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_9 sense1_8 sense1_9 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_10 sense1_9 sense1_10 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_11 sense1_10 sense1_11 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_12 sense1_11 sense1_12 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_13 sense1_12 sense1_13 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_14 sense1_13 sense1_14 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_15 sense1_14 sense1_15 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_16 sense1_15 sense1_16 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_17 sense1_16 sense1_17 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_18 sense1_17 sense1_18 vss sky130_fd_pr__res_high_po L=50 W=0.35
XRSNS1_19 sense1_18 sense1_19 vss sky130_fd_pr__res_high_po L=50 W=0.35
