* Reference netlist of newdip_bootstrap
* Written by xschem 3.4.7 (make netlist) from cells/newdip_bootstrap.sch as it stood when the top boost
* capacitor CBT was sized for the drawn gate_top. The schematic check compares the
* netlist of the cell with this one; change it only with the cell itself.
.subckt newdip_bootstrap vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn vcm sample
+ vdd vss
*.PININFO vinp:B vinn:B botp1:B botp2:B botp3:B botp4:B botp5:B botp6:B botn1:B botn2:B botn3:B botn4:B botn5:B botn6:B topp:B
*+ topn:B vcm:B sample:I vdd:B vss:B
XMPA sample_bar sample vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMNA sample_bar sample vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPB top_track sample_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMNB top_track sample_bar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPC delay_true sample_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNC delay_true sample_bar vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMPD hold delay_true vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMND hold delay_true vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPE track hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNE track hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMPF late_hold track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNF late_hold track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPG top_late_hold top_track vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMNG top_late_hold top_track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCD delay_true vss cap_cmim w=2.5u l=2.5u m=1
XCBT boost_top base_top cap_cmim w=30u l=11.5u m=2
XMCT boost_top gate_top vdd boost_top sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPT gate_top pass_gate_top boost_top boost_top sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMUT pass_gate_top gate_top boost_top boost_top sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
XMIT base_top gate_top vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMKT pass_gate_top gate_top base_top vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSTT pass_gate_top top_track base_top vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBT base_top sample_bar vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMHT base_top top_late_hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMRT gate_top vdd pulldown_top vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOT pulldown_top sample_bar vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMTp topp gate_top vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMTn topn gate_top vcm vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XCBp boost_p base_p cap_cmim w=18.2u l=18.2u m=1
XMCp boost_p gate_p vdd boost_p sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPp gate_p pass_gate_p boost_p boost_p sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMUp pass_gate_p gate_p boost_p boost_p sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
XMIp base_p gate_p vinp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMKp pass_gate_p gate_p base_p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSTp pass_gate_p track base_p vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBp base_p hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMHp base_p late_hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMRp gate_p vdd pulldown_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOp stack_p hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSp1 botp1 gate_p vinp vss sg13_lv_nmos w=9.6u l=0.13u ng=1 m=1
XMSp2 botp2 gate_p vinp vss sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1
XMSp3 botp3 gate_p vinp vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMSp4 botp4 gate_p vinp vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMSp5 botp5 gate_p vinp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMSp6 botp6 gate_p vinp vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XCBn boost_n base_n cap_cmim w=18.2u l=18.2u m=1
XMCn boost_n gate_n vdd boost_n sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPn gate_n pass_gate_n boost_n boost_n sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMUn pass_gate_n gate_n boost_n boost_n sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
XMIn base_n gate_n vinn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMKn pass_gate_n gate_n base_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSTn pass_gate_n track base_n vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMBn base_n hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMHn base_n late_hold vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMRn gate_n vdd pulldown_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMOn stack_n hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMSn1 botn1 gate_n vinn vss sg13_lv_nmos w=9.6u l=0.13u ng=1 m=1
XMSn2 botn2 gate_n vinn vss sg13_lv_nmos w=4.8u l=0.13u ng=1 m=1
XMSn3 botn3 gate_n vinn vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMSn4 botn4 gate_n vinn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMSn5 botn5 gate_n vinn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMSn6 botn6 gate_n vinn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XCF late_hold vss cap_cmim w=3.5u l=3.5u m=1
XCG top_late_hold vss cap_cmim w=6u l=6u m=1
XMLp pulldown_p late_hold stack_p vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQp pulldown_p hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMWp pulldown_p late_hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMLn pulldown_n late_hold stack_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMQn pulldown_n hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMWn pulldown_n late_hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
