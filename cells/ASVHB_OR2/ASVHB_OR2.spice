* ASVHB_OR2 dual-rail OR stage; S_T and S_F are the storage nodes, Q_T = !S_T and Q_F = !S_F
* each rail: pre-charge, evaluate, hold 0, hold 1, reset PMOS and a RST_N foot common to evaluate and hold 1
.subckt ASVHB_OR2 A_T A_F B_T B_F LVALA LVALB RACK RST_N Q_T Q_F LACK RVALQ VDD VSS
* true rail, pre-charge
XPT1 pt1 LVALA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPT2 pt2 LVALB pt1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPT3 S_T RACK pt2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* true rail, reset
XPT4 S_T RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNT7 ft RST_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
* true rail, evaluate A_T (B_T + B_F) + A_F B_T, then RACK
XNT1 S_T A_T nt1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNT2 nt1 B_T et VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNT3 nt1 B_F et VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNT4 S_T A_F nt2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNT5 nt2 B_T et VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNT6 et RACK ft VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* true rail, hold 0: (A_F | B_T) in series with (A_T | B_T B_F), all parallel to RACK, under Q_T
XPT5 S_T Q_T h0t VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT6 h0t RACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT7 h0t A_F pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT8 h0t B_T pa VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT9 pa A_T VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT10 pa B_T pb VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPT11 pb B_F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* true rail, hold 1: LVALA | LVALB | RACK under Q_T, on the foot
XNT8 S_T Q_T h1t VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT9 h1t LVALA ft VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT10 h1t LVALB ft VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNT11 h1t RACK ft VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* true rail, output
XNT12 Q_T S_T VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPT12 Q_T S_T VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* true rail, storage capacitor, in inversion while S_T is high
XNT13 VSS S_T VSS VSS sg13_lv_nmos w=0.94u l=0.9u ng=1
* false rail, pre-charge
XPF1 pf1 LVALA VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPF2 pf2 LVALB pf1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPF3 S_F RACK pf2 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
* false rail, reset
XPF4 S_F RST_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNF4 ff RST_N VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
* false rail, evaluate A_F B_F, then RACK
XNF1 S_F A_F nf1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNF2 nf1 B_F ef VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNF3 ef RACK ff VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* false rail, hold 0: A_F | B_F | RACK under Q_F
XPF5 S_F Q_F h0f VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPF6 h0f A_F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPF7 h0f B_F VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XPF8 h0f RACK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* false rail, hold 1
XNF5 S_F Q_F h1f VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNF6 h1f LVALA ff VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNF7 h1f LVALB ff VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNF8 h1f RACK ff VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* false rail, output
XNF9 Q_F S_F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPF9 Q_F S_F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* false rail, storage capacitor
XNF10 VSS S_F VSS VSS sg13_lv_nmos w=0.94u l=1.03u ng=1
* LACK = NOR(Q_T, Q_F)
XPL1 pl Q_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPL2 LACK Q_F pl VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNL1 LACK Q_T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNL2 LACK Q_F VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* RVALQ = OR(Q_T, Q_F) from its own NOR, so that the LACK load does not delay it
XPV1 pv Q_T VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XPV2 vn Q_F pv VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XNV1 vn Q_T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNV2 vn Q_F VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XNV3 RVALQ vn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XPV3 RVALQ vn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends ASVHB_OR2
