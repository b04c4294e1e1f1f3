* Reference netlist of newdip_cdac
* Written by xschem 3.4.7 (make netlist) from cells/newdip_cdac.sch as it stood when the cell was drawn
* and its estimated wire loads were taken out. The schematic check compares the
* netlist of the cell with this one; change it only with the cell itself.
.subckt newdip_cdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn dacp1 dacp2 dacp3 dacp4
+ dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en vrefp vrefn vss
*.PININFO botp1:B botp2:B botp3:B botp4:B botp5:B botp6:B botn1:B botn2:B botn3:B botn4:B botn5:B botn6:B topp:B topn:B dacp1:I
*+ dacp2:I dacp3:I dacp4:I dacp5:I dacn1:I dacn2:I dacn3:I dacn4:I dacn5:I term:I en:I vrefp:B vrefn:B vss:B
XCp1_1 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_2 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_3 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_4 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_5 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_6 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_7 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_8 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_9 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_10 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_11 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_12 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_13 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_14 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_15 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp1_16 topp botp1 cap_cmim w=3.11u l=3.11u m=1
XCp2_1 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_2 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_3 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_4 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_5 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_6 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_7 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp2_8 topp botp2 cap_cmim w=3.11u l=3.11u m=1
XCp3_1 topp botp3 cap_cmim w=3.11u l=3.11u m=1
XCp3_2 topp botp3 cap_cmim w=3.11u l=3.11u m=1
XCp3_3 topp botp3 cap_cmim w=3.11u l=3.11u m=1
XCp3_4 topp botp3 cap_cmim w=3.11u l=3.11u m=1
XCp4_1 topp botp4 cap_cmim w=3.11u l=3.11u m=1
XCp4_2 topp botp4 cap_cmim w=3.11u l=3.11u m=1
XCp5_1 topp botp5 cap_cmim w=3.11u l=3.11u m=1
XCp6_1 topp botp6 cap_cmim w=3.11u l=3.11u m=1
XCn1_1 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_2 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_3 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_4 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_5 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_6 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_7 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_8 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_9 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_10 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_11 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_12 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_13 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_14 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_15 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn1_16 topn botn1 cap_cmim w=3.11u l=3.11u m=1
XCn2_1 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_2 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_3 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_4 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_5 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_6 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_7 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn2_8 topn botn2 cap_cmim w=3.11u l=3.11u m=1
XCn3_1 topn botn3 cap_cmim w=3.11u l=3.11u m=1
XCn3_2 topn botn3 cap_cmim w=3.11u l=3.11u m=1
XCn3_3 topn botn3 cap_cmim w=3.11u l=3.11u m=1
XCn3_4 topn botn3 cap_cmim w=3.11u l=3.11u m=1
XCn4_1 topn botn4 cap_cmim w=3.11u l=3.11u m=1
XCn4_2 topn botn4 cap_cmim w=3.11u l=3.11u m=1
XCn5_1 topn botn5 cap_cmim w=3.11u l=3.11u m=1
XCn6_1 topn botn6 cap_cmim w=3.11u l=3.11u m=1
XMPEp1 pmidp1 enable_bar vrefp vrefp sg13_lv_pmos w=9u l=0.13u ng=1 m=1
XMPDp1 botp1 dacp1 pmidp1 vrefp sg13_lv_pmos w=9u l=0.13u ng=1 m=1
XMNDp1 botp1 dacp1 nmidp1 vss sg13_lv_nmos w=13u l=0.13u ng=1 m=1
XMNEp1 nmidp1 en vrefn vss sg13_lv_nmos w=13u l=0.13u ng=1 m=1
XMPEp2 pmidp2 enable_bar vrefp vrefp sg13_lv_pmos w=6.3u l=0.13u ng=1 m=1
XMPDp2 botp2 dacp2 pmidp2 vrefp sg13_lv_pmos w=6.3u l=0.13u ng=1 m=1
XMNDp2 botp2 dacp2 nmidp2 vss sg13_lv_nmos w=9.1u l=0.13u ng=1 m=1
XMNEp2 nmidp2 en vrefn vss sg13_lv_nmos w=9.1u l=0.13u ng=1 m=1
XMPEp3 pmidp3 enable_bar vrefp vrefp sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPDp3 botp3 dacp3 pmidp3 vrefp sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMNDp3 botp3 dacp3 nmidp3 vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=1
XMNEp3 nmidp3 en vrefn vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=1
XMPEp4 pmidp4 enable_bar vrefp vrefp sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMPDp4 botp4 dacp4 pmidp4 vrefp sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMNDp4 botp4 dacp4 nmidp4 vss sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1
XMNEp4 nmidp4 en vrefn vss sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1
XMPEp5 pmidp5 enable_bar vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDp5 botp5 dacp5 pmidp5 vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDp5 botp5 dacp5 nmidp5 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMNEp5 nmidp5 en vrefn vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMPEp6 pmidp6 enable_bar vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDp6 botp6 en pmidp6 vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDp6 botp6 en nmidp6 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMNEp6 nmidp6 en vrefn vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMPEn1 pmidn1 enable_bar vrefp vrefp sg13_lv_pmos w=9u l=0.13u ng=1 m=1
XMPDn1 botn1 dacn1 pmidn1 vrefp sg13_lv_pmos w=9u l=0.13u ng=1 m=1
XMNDn1 botn1 dacn1 nmidn1 vss sg13_lv_nmos w=13u l=0.13u ng=1 m=1
XMNEn1 nmidn1 en vrefn vss sg13_lv_nmos w=13u l=0.13u ng=1 m=1
XMPEn2 pmidn2 enable_bar vrefp vrefp sg13_lv_pmos w=6.3u l=0.13u ng=1 m=1
XMPDn2 botn2 dacn2 pmidn2 vrefp sg13_lv_pmos w=6.3u l=0.13u ng=1 m=1
XMNDn2 botn2 dacn2 nmidn2 vss sg13_lv_nmos w=9.1u l=0.13u ng=1 m=1
XMNEn2 nmidn2 en vrefn vss sg13_lv_nmos w=9.1u l=0.13u ng=1 m=1
XMPEn3 pmidn3 enable_bar vrefp vrefp sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMPDn3 botn3 dacn3 pmidn3 vrefp sg13_lv_pmos w=3.6u l=0.13u ng=1 m=1
XMNDn3 botn3 dacn3 nmidn3 vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=1
XMNEn3 nmidn3 en vrefn vss sg13_lv_nmos w=5.2u l=0.13u ng=1 m=1
XMPEn4 pmidn4 enable_bar vrefp vrefp sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMPDn4 botn4 dacn4 pmidn4 vrefp sg13_lv_pmos w=1.9u l=0.13u ng=1 m=1
XMNDn4 botn4 dacn4 nmidn4 vss sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1
XMNEn4 nmidn4 en vrefn vss sg13_lv_nmos w=2.8u l=0.13u ng=1 m=1
XMPEn5 pmidn5 enable_bar vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDn5 botn5 dacn5 pmidn5 vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDn5 botn5 dacn5 nmidn5 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMNEn5 nmidn5 en vrefn vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMPEn6 pmidn6 enable_bar vrefp vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPDn6 botn6 term pmidn6 vrefp sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNDn6 botn6 term nmidn6 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMNEn6 nmidn6 en vrefn vss sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMPINV enable_bar en vrefp vrefp sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMNINV enable_bar en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
.ends
