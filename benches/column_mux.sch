v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {On-resistance and leakage of the column mux. Each xron instance has one column selected and every bitline at one line level
(line_low at 0.1 V or line_high at VDD less 0.1 V). Each data line sits 10 mV above that level through its own source, so a selected
path's resistance is 10 mV over that source's current, and the unselected columns, which also see 10 mV but are off, add only their leakage.
ron_kohm is the largest of the 16 selected paths. Each xleak instance holds DL and DLB at VDD, with the selected column's bitlines at VDD
and the three unselected columns' bitlines at VSS, and leak_na is the largest current into a data line over the four selects.
The full form also sweeps line_low from 0.1 V to VDD less 0.1 V and prints the largest resistance of the low instances as ron_sweep_kohm.} -700 -560 0 0 0.3 0.3 {}
C {vsource.sym} -700 -200 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -700 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -700 -170 0 0 {name=l2 sig_type=std_logic lab=GND}
C {vsource.sym} -700 0 0 0 {name=vline_low value="\{line_margin\}" savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=l3 sig_type=std_logic lab=line_low}
C {lab_pin.sym} -700 30 0 0 {name=l4 sig_type=std_logic lab=GND}
C {vsource.sym} -700 200 0 0 {name=vline_high value="\{vdd - line_margin\}" savecurrent=false}
C {lab_pin.sym} -700 170 0 0 {name=l5 sig_type=std_logic lab=line_high}
C {lab_pin.sym} -700 230 0 0 {name=l6 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 0 0 0 0 {name=xron_low0}
C {lab_pin.sym} -175 -140 1 0 {name=l7 sig_type=std_logic lab=line_low}
C {lab_pin.sym} -125 -140 1 0 {name=l8 sig_type=std_logic lab=line_low}
C {lab_pin.sym} -75 -140 1 0 {name=l9 sig_type=std_logic lab=line_low}
C {lab_pin.sym} -25 -140 1 0 {name=l10 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 25 -140 1 0 {name=l11 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 75 -140 1 0 {name=l12 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 125 -140 1 0 {name=l13 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 175 -140 1 0 {name=l14 sig_type=std_logic lab=line_low}
C {lab_pin.sym} -220 -90 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -70 0 0 {name=l16 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 -50 0 0 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 -30 0 0 {name=l18 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 10 0 0 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 50 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 70 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 140 3 0 {name=l23 sig_type=std_logic lab=dl_low0}
C {lab_pin.sym} 40 140 3 0 {name=l24 sig_type=std_logic lab=dlb_low0}
C {lab_pin.sym} 220 -40 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 40 0 1 {name=l26 sig_type=std_logic lab=GND}
C {vsource.sym} -160 300 0 0 {name=vdl_low0 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} -160 270 0 0 {name=l27 sig_type=std_logic lab=dl_low0}
C {lab_pin.sym} -160 330 0 0 {name=l28 sig_type=std_logic lab=line_low}
C {vsource.sym} 160 300 0 0 {name=vdlb_low0 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 160 270 0 0 {name=l29 sig_type=std_logic lab=dlb_low0}
C {lab_pin.sym} 160 330 0 0 {name=l30 sig_type=std_logic lab=line_low}
C {cells/column_mux/column_mux.sym} 700 0 0 0 {name=xron_low1}
C {lab_pin.sym} 525 -140 1 0 {name=l31 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 575 -140 1 0 {name=l32 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 625 -140 1 0 {name=l33 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 675 -140 1 0 {name=l34 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 725 -140 1 0 {name=l35 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 775 -140 1 0 {name=l36 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 825 -140 1 0 {name=l37 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 875 -140 1 0 {name=l38 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 480 -90 0 0 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 -70 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=l41 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 -30 0 0 {name=l42 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 10 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 30 0 0 {name=l44 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 50 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 70 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 140 3 0 {name=l47 sig_type=std_logic lab=dl_low1}
C {lab_pin.sym} 740 140 3 0 {name=l48 sig_type=std_logic lab=dlb_low1}
C {lab_pin.sym} 920 -40 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 40 0 1 {name=l50 sig_type=std_logic lab=GND}
C {vsource.sym} 540 300 0 0 {name=vdl_low1 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 540 270 0 0 {name=l51 sig_type=std_logic lab=dl_low1}
C {lab_pin.sym} 540 330 0 0 {name=l52 sig_type=std_logic lab=line_low}
C {vsource.sym} 860 300 0 0 {name=vdlb_low1 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 860 270 0 0 {name=l53 sig_type=std_logic lab=dlb_low1}
C {lab_pin.sym} 860 330 0 0 {name=l54 sig_type=std_logic lab=line_low}
C {cells/column_mux/column_mux.sym} 1400 0 0 0 {name=xron_low2}
C {lab_pin.sym} 1225 -140 1 0 {name=l55 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1275 -140 1 0 {name=l56 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1325 -140 1 0 {name=l57 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1375 -140 1 0 {name=l58 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1425 -140 1 0 {name=l59 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1475 -140 1 0 {name=l60 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1525 -140 1 0 {name=l61 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1575 -140 1 0 {name=l62 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1180 -90 0 0 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -70 0 0 {name=l64 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 -50 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -30 0 0 {name=l66 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 10 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 30 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 50 0 0 {name=l69 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 70 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 140 3 0 {name=l71 sig_type=std_logic lab=dl_low2}
C {lab_pin.sym} 1440 140 3 0 {name=l72 sig_type=std_logic lab=dlb_low2}
C {lab_pin.sym} 1620 -40 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 40 0 1 {name=l74 sig_type=std_logic lab=GND}
C {vsource.sym} 1240 300 0 0 {name=vdl_low2 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1240 270 0 0 {name=l75 sig_type=std_logic lab=dl_low2}
C {lab_pin.sym} 1240 330 0 0 {name=l76 sig_type=std_logic lab=line_low}
C {vsource.sym} 1560 300 0 0 {name=vdlb_low2 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1560 270 0 0 {name=l77 sig_type=std_logic lab=dlb_low2}
C {lab_pin.sym} 1560 330 0 0 {name=l78 sig_type=std_logic lab=line_low}
C {cells/column_mux/column_mux.sym} 2100 0 0 0 {name=xron_low3}
C {lab_pin.sym} 1925 -140 1 0 {name=l79 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1975 -140 1 0 {name=l80 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2025 -140 1 0 {name=l81 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2075 -140 1 0 {name=l82 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2125 -140 1 0 {name=l83 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2175 -140 1 0 {name=l84 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2225 -140 1 0 {name=l85 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 2275 -140 1 0 {name=l86 sig_type=std_logic lab=line_low}
C {lab_pin.sym} 1880 -90 0 0 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 -70 0 0 {name=l88 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 -50 0 0 {name=l89 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 -30 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 10 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 30 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 50 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 70 0 0 {name=l94 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2060 140 3 0 {name=l95 sig_type=std_logic lab=dl_low3}
C {lab_pin.sym} 2140 140 3 0 {name=l96 sig_type=std_logic lab=dlb_low3}
C {lab_pin.sym} 2320 -40 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 40 0 1 {name=l98 sig_type=std_logic lab=GND}
C {vsource.sym} 1940 300 0 0 {name=vdl_low3 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1940 270 0 0 {name=l99 sig_type=std_logic lab=dl_low3}
C {lab_pin.sym} 1940 330 0 0 {name=l100 sig_type=std_logic lab=line_low}
C {vsource.sym} 2260 300 0 0 {name=vdlb_low3 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 2260 270 0 0 {name=l101 sig_type=std_logic lab=dlb_low3}
C {lab_pin.sym} 2260 330 0 0 {name=l102 sig_type=std_logic lab=line_low}
C {cells/column_mux/column_mux.sym} 0 640 0 0 {name=xron_high0}
C {lab_pin.sym} -175 500 1 0 {name=l103 sig_type=std_logic lab=line_high}
C {lab_pin.sym} -125 500 1 0 {name=l104 sig_type=std_logic lab=line_high}
C {lab_pin.sym} -75 500 1 0 {name=l105 sig_type=std_logic lab=line_high}
C {lab_pin.sym} -25 500 1 0 {name=l106 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 25 500 1 0 {name=l107 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 75 500 1 0 {name=l108 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 125 500 1 0 {name=l109 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 175 500 1 0 {name=l110 sig_type=std_logic lab=line_high}
C {lab_pin.sym} -220 550 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 570 0 0 {name=l112 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 590 0 0 {name=l113 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 610 0 0 {name=l114 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 650 0 0 {name=l115 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 670 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 690 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 710 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 780 3 0 {name=l119 sig_type=std_logic lab=dl_high0}
C {lab_pin.sym} 40 780 3 0 {name=l120 sig_type=std_logic lab=dlb_high0}
C {lab_pin.sym} 220 600 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 680 0 1 {name=l122 sig_type=std_logic lab=GND}
C {vsource.sym} -160 940 0 0 {name=vdl_high0 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} -160 910 0 0 {name=l123 sig_type=std_logic lab=dl_high0}
C {lab_pin.sym} -160 970 0 0 {name=l124 sig_type=std_logic lab=line_high}
C {vsource.sym} 160 940 0 0 {name=vdlb_high0 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 160 910 0 0 {name=l125 sig_type=std_logic lab=dlb_high0}
C {lab_pin.sym} 160 970 0 0 {name=l126 sig_type=std_logic lab=line_high}
C {cells/column_mux/column_mux.sym} 700 640 0 0 {name=xron_high1}
C {lab_pin.sym} 525 500 1 0 {name=l127 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 575 500 1 0 {name=l128 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 625 500 1 0 {name=l129 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 675 500 1 0 {name=l130 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 725 500 1 0 {name=l131 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 775 500 1 0 {name=l132 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 825 500 1 0 {name=l133 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 875 500 1 0 {name=l134 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 480 550 0 0 {name=l135 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 570 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 590 0 0 {name=l137 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 610 0 0 {name=l138 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 650 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 670 0 0 {name=l140 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 690 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 710 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 780 3 0 {name=l143 sig_type=std_logic lab=dl_high1}
C {lab_pin.sym} 740 780 3 0 {name=l144 sig_type=std_logic lab=dlb_high1}
C {lab_pin.sym} 920 600 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 680 0 1 {name=l146 sig_type=std_logic lab=GND}
C {vsource.sym} 540 940 0 0 {name=vdl_high1 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 540 910 0 0 {name=l147 sig_type=std_logic lab=dl_high1}
C {lab_pin.sym} 540 970 0 0 {name=l148 sig_type=std_logic lab=line_high}
C {vsource.sym} 860 940 0 0 {name=vdlb_high1 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 860 910 0 0 {name=l149 sig_type=std_logic lab=dlb_high1}
C {lab_pin.sym} 860 970 0 0 {name=l150 sig_type=std_logic lab=line_high}
C {cells/column_mux/column_mux.sym} 1400 640 0 0 {name=xron_high2}
C {lab_pin.sym} 1225 500 1 0 {name=l151 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1275 500 1 0 {name=l152 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1325 500 1 0 {name=l153 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1375 500 1 0 {name=l154 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1425 500 1 0 {name=l155 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1475 500 1 0 {name=l156 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1525 500 1 0 {name=l157 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1575 500 1 0 {name=l158 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1180 550 0 0 {name=l159 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 570 0 0 {name=l160 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 590 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 610 0 0 {name=l162 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 650 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 670 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 690 0 0 {name=l165 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 710 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 780 3 0 {name=l167 sig_type=std_logic lab=dl_high2}
C {lab_pin.sym} 1440 780 3 0 {name=l168 sig_type=std_logic lab=dlb_high2}
C {lab_pin.sym} 1620 600 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 680 0 1 {name=l170 sig_type=std_logic lab=GND}
C {vsource.sym} 1240 940 0 0 {name=vdl_high2 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1240 910 0 0 {name=l171 sig_type=std_logic lab=dl_high2}
C {lab_pin.sym} 1240 970 0 0 {name=l172 sig_type=std_logic lab=line_high}
C {vsource.sym} 1560 940 0 0 {name=vdlb_high2 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1560 910 0 0 {name=l173 sig_type=std_logic lab=dlb_high2}
C {lab_pin.sym} 1560 970 0 0 {name=l174 sig_type=std_logic lab=line_high}
C {cells/column_mux/column_mux.sym} 2100 640 0 0 {name=xron_high3}
C {lab_pin.sym} 1925 500 1 0 {name=l175 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1975 500 1 0 {name=l176 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2025 500 1 0 {name=l177 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2075 500 1 0 {name=l178 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2125 500 1 0 {name=l179 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2175 500 1 0 {name=l180 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2225 500 1 0 {name=l181 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 2275 500 1 0 {name=l182 sig_type=std_logic lab=line_high}
C {lab_pin.sym} 1880 550 0 0 {name=l183 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 570 0 0 {name=l184 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 590 0 0 {name=l185 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 610 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 650 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 670 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 690 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 710 0 0 {name=l190 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2060 780 3 0 {name=l191 sig_type=std_logic lab=dl_high3}
C {lab_pin.sym} 2140 780 3 0 {name=l192 sig_type=std_logic lab=dlb_high3}
C {lab_pin.sym} 2320 600 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 680 0 1 {name=l194 sig_type=std_logic lab=GND}
C {vsource.sym} 1940 940 0 0 {name=vdl_high3 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 1940 910 0 0 {name=l195 sig_type=std_logic lab=dl_high3}
C {lab_pin.sym} 1940 970 0 0 {name=l196 sig_type=std_logic lab=line_high}
C {vsource.sym} 2260 940 0 0 {name=vdlb_high3 value="\{line_step\}" savecurrent=false}
C {lab_pin.sym} 2260 910 0 0 {name=l197 sig_type=std_logic lab=dlb_high3}
C {lab_pin.sym} 2260 970 0 0 {name=l198 sig_type=std_logic lab=line_high}
C {cells/column_mux/column_mux.sym} 0 1280 0 0 {name=xleak0}
C {lab_pin.sym} -175 1140 1 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -125 1140 1 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -75 1140 1 0 {name=l201 sig_type=std_logic lab=GND}
C {lab_pin.sym} -25 1140 1 0 {name=l202 sig_type=std_logic lab=GND}
C {lab_pin.sym} 25 1140 1 0 {name=l203 sig_type=std_logic lab=GND}
C {lab_pin.sym} 75 1140 1 0 {name=l204 sig_type=std_logic lab=GND}
C {lab_pin.sym} 125 1140 1 0 {name=l205 sig_type=std_logic lab=GND}
C {lab_pin.sym} 175 1140 1 0 {name=l206 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 1190 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1210 0 0 {name=l208 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 1230 0 0 {name=l209 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 1250 0 0 {name=l210 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 1290 0 0 {name=l211 sig_type=std_logic lab=GND}
C {lab_pin.sym} -220 1310 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1330 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1350 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 1420 3 0 {name=l215 sig_type=std_logic lab=leak_dl0}
C {lab_pin.sym} 40 1420 3 0 {name=l216 sig_type=std_logic lab=leak_dlb0}
C {lab_pin.sym} 220 1240 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1320 0 1 {name=l218 sig_type=std_logic lab=GND}
C {vsource.sym} -160 1580 0 0 {name=vleak_dl0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -160 1550 0 0 {name=l219 sig_type=std_logic lab=leak_dl0}
C {lab_pin.sym} -160 1610 0 0 {name=l220 sig_type=std_logic lab=GND}
C {vsource.sym} 160 1580 0 0 {name=vleak_dlb0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 160 1550 0 0 {name=l221 sig_type=std_logic lab=leak_dlb0}
C {lab_pin.sym} 160 1610 0 0 {name=l222 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 700 1280 0 0 {name=xleak1}
C {lab_pin.sym} 525 1140 1 0 {name=l223 sig_type=std_logic lab=GND}
C {lab_pin.sym} 575 1140 1 0 {name=l224 sig_type=std_logic lab=GND}
C {lab_pin.sym} 625 1140 1 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 675 1140 1 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 725 1140 1 0 {name=l227 sig_type=std_logic lab=GND}
C {lab_pin.sym} 775 1140 1 0 {name=l228 sig_type=std_logic lab=GND}
C {lab_pin.sym} 825 1140 1 0 {name=l229 sig_type=std_logic lab=GND}
C {lab_pin.sym} 875 1140 1 0 {name=l230 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 1190 0 0 {name=l231 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 1210 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1230 0 0 {name=l233 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 1250 0 0 {name=l234 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 1290 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1310 0 0 {name=l236 sig_type=std_logic lab=GND}
C {lab_pin.sym} 480 1330 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1350 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1420 3 0 {name=l239 sig_type=std_logic lab=leak_dl1}
C {lab_pin.sym} 740 1420 3 0 {name=l240 sig_type=std_logic lab=leak_dlb1}
C {lab_pin.sym} 920 1240 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1320 0 1 {name=l242 sig_type=std_logic lab=GND}
C {vsource.sym} 540 1580 0 0 {name=vleak_dl1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 540 1550 0 0 {name=l243 sig_type=std_logic lab=leak_dl1}
C {lab_pin.sym} 540 1610 0 0 {name=l244 sig_type=std_logic lab=GND}
C {vsource.sym} 860 1580 0 0 {name=vleak_dlb1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 860 1550 0 0 {name=l245 sig_type=std_logic lab=leak_dlb1}
C {lab_pin.sym} 860 1610 0 0 {name=l246 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 1400 1280 0 0 {name=xleak2}
C {lab_pin.sym} 1225 1140 1 0 {name=l247 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1275 1140 1 0 {name=l248 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1325 1140 1 0 {name=l249 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1375 1140 1 0 {name=l250 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1425 1140 1 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1475 1140 1 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1525 1140 1 0 {name=l253 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1575 1140 1 0 {name=l254 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1190 0 0 {name=l255 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1210 0 0 {name=l256 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1230 0 0 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1250 0 0 {name=l258 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1290 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1310 0 0 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1330 0 0 {name=l261 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1180 1350 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1420 3 0 {name=l263 sig_type=std_logic lab=leak_dl2}
C {lab_pin.sym} 1440 1420 3 0 {name=l264 sig_type=std_logic lab=leak_dlb2}
C {lab_pin.sym} 1620 1240 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1320 0 1 {name=l266 sig_type=std_logic lab=GND}
C {vsource.sym} 1240 1580 0 0 {name=vleak_dl2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1240 1550 0 0 {name=l267 sig_type=std_logic lab=leak_dl2}
C {lab_pin.sym} 1240 1610 0 0 {name=l268 sig_type=std_logic lab=GND}
C {vsource.sym} 1560 1580 0 0 {name=vleak_dlb2 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1560 1550 0 0 {name=l269 sig_type=std_logic lab=leak_dlb2}
C {lab_pin.sym} 1560 1610 0 0 {name=l270 sig_type=std_logic lab=GND}
C {cells/column_mux/column_mux.sym} 2100 1280 0 0 {name=xleak3}
C {lab_pin.sym} 1925 1140 1 0 {name=l271 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1975 1140 1 0 {name=l272 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2025 1140 1 0 {name=l273 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2075 1140 1 0 {name=l274 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2125 1140 1 0 {name=l275 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2175 1140 1 0 {name=l276 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2225 1140 1 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2275 1140 1 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1190 0 0 {name=l279 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 1210 0 0 {name=l280 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 1230 0 0 {name=l281 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1880 1250 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1290 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1310 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1330 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 1350 0 0 {name=l286 sig_type=std_logic lab=GND}
C {lab_pin.sym} 2060 1420 3 0 {name=l287 sig_type=std_logic lab=leak_dl3}
C {lab_pin.sym} 2140 1420 3 0 {name=l288 sig_type=std_logic lab=leak_dlb3}
C {lab_pin.sym} 2320 1240 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1320 0 1 {name=l290 sig_type=std_logic lab=GND}
C {vsource.sym} 1940 1580 0 0 {name=vleak_dl3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1940 1550 0 0 {name=l291 sig_type=std_logic lab=leak_dl3}
C {lab_pin.sym} 1940 1610 0 0 {name=l292 sig_type=std_logic lab=GND}
C {vsource.sym} 2260 1580 0 0 {name=vleak_dlb3 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 2260 1550 0 0 {name=l293 sig_type=std_logic lab=leak_dlb3}
C {lab_pin.sym} 2260 1610 0 0 {name=l294 sig_type=std_logic lab=GND}
C {code_shown.sym} -700 1760 0 0 {name=setup only_toplevel=false value=".param line_margin=0.1 line_step=10m
.csparam supply=\{vdd\}
.csparam line_low=\{line_margin\}
.csparam line_high=\{vdd - line_margin\}
.csparam line_step=\{line_step\}"}
C {code_shown.sym} -700 1900 0 0 {name=step only_toplevel=false value="tcleval(.csparam sweep_step=[dict get \{ci 0 full 10m\} $bench_form]
.csparam read_w=$mux(read_w)
.csparam read_l=$mux(read_l)
.csparam write_w=$mux(write_w)
.csparam write_l=$mux(write_l))"}
C {code_shown.sym} 0 1760 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
op

* Every entry starts at a failing value, which a missing source leaves in place.

* selected paths at each line level
foreach level low high
  let amps = vector(8)
  let index = 0
  foreach select 0 1 2 3
    foreach line dl dlb
      let amps[index] = 0
      let amps[index] = abs(i(v\{$line\}_\{$level\}\{$select\}))
      let index = index + 1
    end
  end
  let weakest = vecmin(amps)
  if weakest > 0
    let ron_\{$level\}_kohm = line_step / weakest * 1e-3
  else
    echo column_mux: a selected path at line_$level carries no current
    let ron_\{$level\}_kohm = 1e9
  end
end

* worse level
if ron_low_kohm > ron_high_kohm
  let ron_kohm = ron_low_kohm
else
  let ron_kohm = ron_high_kohm
end
echo ron_low_kohm = $&ron_low_kohm
echo ron_high_kohm = $&ron_high_kohm
echo ron_kohm = $&ron_kohm
echo line_low_v = $&line_low
echo line_high_v = $&line_high

* leakage into the data lines
let leaks = vector(8)
let index = 0
foreach select 0 1 2 3
  foreach line dl dlb
    let leaks[index] = 1e6
    let leaks[index] = -i(vleak_\{$line\}\{$select\}) * 1e9
    let index = index + 1
  end
end
let leak_na = vecmax(leaks)
echo leak_na = $&leak_na

* sizes
echo hand_read_w_um = $&read_w
echo hand_write_w_um = $&write_w
echo hand_read_l_um = $&read_l
echo hand_write_l_um = $&write_l

* full form: resistance over the line level
if sweep_step > 0
  dc vline_low $&line_low $&line_high $&sweep_step
  let amps = vector(8)
  let index = 0
  foreach select 0 1 2 3
    foreach line dl dlb
      let amps[index] = 0
      let amps[index] = vecmin(abs(i(v\{$line\}_low\{$select\})))
      let index = index + 1
    end
  end
  let weakest = vecmin(amps)
  if weakest > 0
    let ron_sweep_kohm = line_step / weakest * 1e-3
  else
    echo column_mux: a selected path carries no current somewhere in the sweep
    let ron_sweep_kohm = 1e9
  end
  echo ron_sweep_kohm = $&ron_sweep_kohm
end
.endc"}
