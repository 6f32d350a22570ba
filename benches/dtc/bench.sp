* dtc with the divider's release stage and the detector on its output, from the kit buffer on ref_in

* the supplies ramp in 2 ps segments, since each corner is a breakpoint that keeps the start-up steps short
vsupply vdd 0 pwl(0 0
+ 2p {vdd*0.01} 4p {vdd*0.02} 6p {vdd*0.03} 8p {vdd*0.04} 10p {vdd*0.05} 12p {vdd*0.06} 14p {vdd*0.07} 16p {vdd*0.08} 18p {vdd*0.09} 20p {vdd*0.1}
+ 22p {vdd*0.11} 24p {vdd*0.12} 26p {vdd*0.13} 28p {vdd*0.14} 30p {vdd*0.15} 32p {vdd*0.16} 34p {vdd*0.17} 36p {vdd*0.18} 38p {vdd*0.19} 40p {vdd*0.2}
+ 42p {vdd*0.21} 44p {vdd*0.22} 46p {vdd*0.23} 48p {vdd*0.24} 50p {vdd*0.25} 52p {vdd*0.26} 54p {vdd*0.27} 56p {vdd*0.28} 58p {vdd*0.29} 60p {vdd*0.3}
+ 62p {vdd*0.31} 64p {vdd*0.32} 66p {vdd*0.33} 68p {vdd*0.34} 70p {vdd*0.35} 72p {vdd*0.36} 74p {vdd*0.37} 76p {vdd*0.38} 78p {vdd*0.39} 80p {vdd*0.4}
+ 82p {vdd*0.41} 84p {vdd*0.42} 86p {vdd*0.43} 88p {vdd*0.44} 90p {vdd*0.45} 92p {vdd*0.46} 94p {vdd*0.47} 96p {vdd*0.48} 98p {vdd*0.49} 100p {vdd*0.5}
+ 102p {vdd*0.51} 104p {vdd*0.52} 106p {vdd*0.53} 108p {vdd*0.54} 110p {vdd*0.55} 112p {vdd*0.56} 114p {vdd*0.57} 116p {vdd*0.58} 118p {vdd*0.59} 120p {vdd*0.6}
+ 122p {vdd*0.61} 124p {vdd*0.62} 126p {vdd*0.63} 128p {vdd*0.64} 130p {vdd*0.65} 132p {vdd*0.66} 134p {vdd*0.67} 136p {vdd*0.68} 138p {vdd*0.69} 140p {vdd*0.7}
+ 142p {vdd*0.71} 144p {vdd*0.72} 146p {vdd*0.73} 148p {vdd*0.74} 150p {vdd*0.75} 152p {vdd*0.76} 154p {vdd*0.77} 156p {vdd*0.78} 158p {vdd*0.79} 160p {vdd*0.8}
+ 162p {vdd*0.81} 164p {vdd*0.82} 166p {vdd*0.83} 168p {vdd*0.84} 170p {vdd*0.85} 172p {vdd*0.86} 174p {vdd*0.87} 176p {vdd*0.88} 178p {vdd*0.89} 180p {vdd*0.9}
+ 182p {vdd*0.91} 184p {vdd*0.92} 186p {vdd*0.93} 188p {vdd*0.94} 190p {vdd*0.95} 192p {vdd*0.96} 194p {vdd*0.97} 196p {vdd*0.98} 198p {vdd*0.99} 200p {vdd*1})
vdtc vdd_dtc 0 pwl(0 0
+ 2p {vdd*0.01} 4p {vdd*0.02} 6p {vdd*0.03} 8p {vdd*0.04} 10p {vdd*0.05} 12p {vdd*0.06} 14p {vdd*0.07} 16p {vdd*0.08} 18p {vdd*0.09} 20p {vdd*0.1}
+ 22p {vdd*0.11} 24p {vdd*0.12} 26p {vdd*0.13} 28p {vdd*0.14} 30p {vdd*0.15} 32p {vdd*0.16} 34p {vdd*0.17} 36p {vdd*0.18} 38p {vdd*0.19} 40p {vdd*0.2}
+ 42p {vdd*0.21} 44p {vdd*0.22} 46p {vdd*0.23} 48p {vdd*0.24} 50p {vdd*0.25} 52p {vdd*0.26} 54p {vdd*0.27} 56p {vdd*0.28} 58p {vdd*0.29} 60p {vdd*0.3}
+ 62p {vdd*0.31} 64p {vdd*0.32} 66p {vdd*0.33} 68p {vdd*0.34} 70p {vdd*0.35} 72p {vdd*0.36} 74p {vdd*0.37} 76p {vdd*0.38} 78p {vdd*0.39} 80p {vdd*0.4}
+ 82p {vdd*0.41} 84p {vdd*0.42} 86p {vdd*0.43} 88p {vdd*0.44} 90p {vdd*0.45} 92p {vdd*0.46} 94p {vdd*0.47} 96p {vdd*0.48} 98p {vdd*0.49} 100p {vdd*0.5}
+ 102p {vdd*0.51} 104p {vdd*0.52} 106p {vdd*0.53} 108p {vdd*0.54} 110p {vdd*0.55} 112p {vdd*0.56} 114p {vdd*0.57} 116p {vdd*0.58} 118p {vdd*0.59} 120p {vdd*0.6}
+ 122p {vdd*0.61} 124p {vdd*0.62} 126p {vdd*0.63} 128p {vdd*0.64} 130p {vdd*0.65} 132p {vdd*0.66} 134p {vdd*0.67} 136p {vdd*0.68} 138p {vdd*0.69} 140p {vdd*0.7}
+ 142p {vdd*0.71} 144p {vdd*0.72} 146p {vdd*0.73} 148p {vdd*0.74} 150p {vdd*0.75} 152p {vdd*0.76} 154p {vdd*0.77} 156p {vdd*0.78} 158p {vdd*0.79} 160p {vdd*0.8}
+ 162p {vdd*0.81} 164p {vdd*0.82} 166p {vdd*0.83} 168p {vdd*0.84} 170p {vdd*0.85} 172p {vdd*0.86} 174p {vdd*0.87} 176p {vdd*0.88} 178p {vdd*0.89} 180p {vdd*0.9}
+ 182p {vdd*0.91} 184p {vdd*0.92} 186p {vdd*0.93} 188p {vdd*0.94} 190p {vdd*0.95} 192p {vdd*0.96} 194p {vdd*0.97} 196p {vdd*0.98} 198p {vdd*0.99} 200p {vdd*1})

xref 0 vdd ref_in ref BUFx2_ASAP7_75t_R

.include bias.sp
xdtc ref code7 code6 code5 code4 code3 code2 code1 code0 i_dtc out vdd_dtc 0 dtc

* the release stage hangs on the output as in the divider, held idle
xlow 0 vdd low TIELOx1_ASAP7_75t_R
xrelease out low low release_rst release_out release_out_b vdd 0 div_release

xsaff out d d_b q q_b vdd 0 saff
