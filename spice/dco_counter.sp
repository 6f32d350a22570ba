.subckt dco_counter in ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss
* stage 1
mp1 t1u s1 vdd vdd pmos_lvt l=20n nfin=2
mp2 x1 in t1u vdd pmos_lvt l=20n nfin=2
mn1 x1 s1 vss vss nmos_lvt l=20n nfin=2
mp3 y1 in vdd vdd pmos_lvt l=20n nfin=2
mn2 y1 x1 t1e vss nmos_lvt l=20n nfin=2
mn3 t1e in vss vss nmos_lvt l=20n nfin=2
mp4 s1 y1 vdd vdd pmos_lvt l=20n nfin=3
mn4 s1 in t1h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn5 t1h y1 vss vss nmos_lvt l=20n nfin=3
mp5 b1 s1 vdd vdd pmos_lvt l=20n nfin=1
mn6 b1 s1 vss vss nmos_lvt l=20n nfin=1

* stage 2
mp6 t2u s2 vdd vdd pmos_lvt l=20n nfin=2
mp7 x2 s1 t2u vdd pmos_lvt l=20n nfin=2
mn7 x2 s2 vss vss nmos_lvt l=20n nfin=2
mp8 y2 s1 vdd vdd pmos_lvt l=20n nfin=2
mn8 y2 x2 t2e vss nmos_lvt l=20n nfin=2
mn9 t2e s1 vss vss nmos_lvt l=20n nfin=2
mp9 s2 y2 vdd vdd pmos_lvt l=20n nfin=3
mn10 s2 s1 t2h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn11 t2h y2 vss vss nmos_lvt l=20n nfin=3
mp10 b2 s2 vdd vdd pmos_lvt l=20n nfin=1
mn12 b2 s2 vss vss nmos_lvt l=20n nfin=1

* stage 3
mp11 t3u s3 vdd vdd pmos_lvt l=20n nfin=2
mp12 x3 s2 t3u vdd pmos_lvt l=20n nfin=2
mn13 x3 s3 vss vss nmos_lvt l=20n nfin=2
mp13 y3 s2 vdd vdd pmos_lvt l=20n nfin=2
mn14 y3 x3 t3e vss nmos_lvt l=20n nfin=2
mn15 t3e s2 vss vss nmos_lvt l=20n nfin=2
mp14 s3 y3 vdd vdd pmos_lvt l=20n nfin=3
mn16 s3 s2 t3h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn17 t3h y3 vss vss nmos_lvt l=20n nfin=3
mp15 b3 s3 vdd vdd pmos_lvt l=20n nfin=1
mn18 b3 s3 vss vss nmos_lvt l=20n nfin=1

* stage 4
mp16 t4u s4 vdd vdd pmos_lvt l=20n nfin=2
mp17 x4 s3 t4u vdd pmos_lvt l=20n nfin=2
mn19 x4 s4 vss vss nmos_lvt l=20n nfin=2
mp18 y4 s3 vdd vdd pmos_lvt l=20n nfin=2
mn20 y4 x4 t4e vss nmos_lvt l=20n nfin=2
mn21 t4e s3 vss vss nmos_lvt l=20n nfin=2
mp19 s4 y4 vdd vdd pmos_lvt l=20n nfin=3
mn22 s4 s3 t4h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn23 t4h y4 vss vss nmos_lvt l=20n nfin=3
mp20 b4 s4 vdd vdd pmos_lvt l=20n nfin=1
mn24 b4 s4 vss vss nmos_lvt l=20n nfin=1

* stage 5
mp21 t5u s5 vdd vdd pmos_lvt l=20n nfin=2
mp22 x5 s4 t5u vdd pmos_lvt l=20n nfin=2
mn25 x5 s5 vss vss nmos_lvt l=20n nfin=2
mp23 y5 s4 vdd vdd pmos_lvt l=20n nfin=2
mn26 y5 x5 t5e vss nmos_lvt l=20n nfin=2
mn27 t5e s4 vss vss nmos_lvt l=20n nfin=2
mp24 s5 y5 vdd vdd pmos_lvt l=20n nfin=3
mn28 s5 s4 t5h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn29 t5h y5 vss vss nmos_lvt l=20n nfin=3
mp25 b5 s5 vdd vdd pmos_lvt l=20n nfin=1
mn30 b5 s5 vss vss nmos_lvt l=20n nfin=1

* stage 6
mp26 t6u s6 vdd vdd pmos_lvt l=20n nfin=2
mp27 x6 s5 t6u vdd pmos_lvt l=20n nfin=2
mn31 x6 s6 vss vss nmos_lvt l=20n nfin=2
mp28 y6 s5 vdd vdd pmos_lvt l=20n nfin=2
mn32 y6 x6 t6e vss nmos_lvt l=20n nfin=2
mn33 t6e s5 vss vss nmos_lvt l=20n nfin=2
mp29 s6 y6 vdd vdd pmos_lvt l=20n nfin=3
mn34 s6 s5 t6h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn35 t6h y6 vss vss nmos_lvt l=20n nfin=3
mp30 b6 s6 vdd vdd pmos_lvt l=20n nfin=1
mn36 b6 s6 vss vss nmos_lvt l=20n nfin=1

* stage 7
mp31 t7u s7 vdd vdd pmos_lvt l=20n nfin=2
mp32 x7 s6 t7u vdd pmos_lvt l=20n nfin=2
mn37 x7 s7 vss vss nmos_lvt l=20n nfin=2
mp33 y7 s6 vdd vdd pmos_lvt l=20n nfin=2
mn38 y7 x7 t7e vss nmos_lvt l=20n nfin=2
mn39 t7e s6 vss vss nmos_lvt l=20n nfin=2
mp34 s7 y7 vdd vdd pmos_lvt l=20n nfin=3
mn40 s7 s6 t7h vss nmos_lvt l=20n nfin=3 $ clock device on top keeps q off this stack node while it holds
mn41 t7h y7 vss vss nmos_lvt l=20n nfin=3
mp35 b7 s7 vdd vdd pmos_lvt l=20n nfin=1
mn42 b7 s7 vss vss nmos_lvt l=20n nfin=1

* reference retiming on the falling edge of stage 1
mp36 refb ref vdd vdd pmos_lvt l=20n nfin=2
mn43 refb ref vss vss nmos_lvt l=20n nfin=2
mp37 ru refb vdd vdd pmos_lvt l=20n nfin=2
mp38 xr b1 ru vdd pmos_lvt l=20n nfin=2
mn44 xr refb vss vss nmos_lvt l=20n nfin=2
mp39 yr b1 vdd vdd pmos_lvt l=20n nfin=2
mn45 yr xr re vss nmos_lvt l=20n nfin=2
mn46 re b1 vss vss nmos_lvt l=20n nfin=2
mp40 zr yr vdd vdd pmos_lvt l=20n nfin=2
mn47 zr b1 rh vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn48 rh yr vss vss nmos_lvt l=20n nfin=2
mp41 zrb zr vdd vdd pmos_lvt l=20n nfin=2
mn49 zrb zr vss vss nmos_lvt l=20n nfin=2
mp42 ref_rt zrb vdd vdd pmos_lvt l=20n nfin=4 $ clocks six samplers and the logic
mn50 ref_rt zrb vss vss nmos_lvt l=20n nfin=4

* count0 sampler
mp43 c0u s2 vdd vdd pmos_lvt l=20n nfin=2
mp44 xc0 ref_rt c0u vdd pmos_lvt l=20n nfin=2
mn51 xc0 s2 vss vss nmos_lvt l=20n nfin=2
mp45 yc0 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn52 yc0 xc0 c0e vss nmos_lvt l=20n nfin=2
mn53 c0e ref_rt vss vss nmos_lvt l=20n nfin=2
mp46 zc0 yc0 vdd vdd pmos_lvt l=20n nfin=2
mn54 zc0 ref_rt c0h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn55 c0h yc0 vss vss nmos_lvt l=20n nfin=2
mp47 zcb0 zc0 vdd vdd pmos_lvt l=20n nfin=1
mn56 zcb0 zc0 vss vss nmos_lvt l=20n nfin=1
mp48 count0 zcb0 vdd vdd pmos_lvt l=20n nfin=2
mn57 count0 zcb0 vss vss nmos_lvt l=20n nfin=2

* count1 sampler
mp49 c1u s3 vdd vdd pmos_lvt l=20n nfin=2
mp50 xc1 ref_rt c1u vdd pmos_lvt l=20n nfin=2
mn58 xc1 s3 vss vss nmos_lvt l=20n nfin=2
mp51 yc1 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn59 yc1 xc1 c1e vss nmos_lvt l=20n nfin=2
mn60 c1e ref_rt vss vss nmos_lvt l=20n nfin=2
mp52 zc1 yc1 vdd vdd pmos_lvt l=20n nfin=2
mn61 zc1 ref_rt c1h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn62 c1h yc1 vss vss nmos_lvt l=20n nfin=2
mp53 zcb1 zc1 vdd vdd pmos_lvt l=20n nfin=1
mn63 zcb1 zc1 vss vss nmos_lvt l=20n nfin=1
mp54 count1 zcb1 vdd vdd pmos_lvt l=20n nfin=2
mn64 count1 zcb1 vss vss nmos_lvt l=20n nfin=2

* count2 sampler
mp55 c2u s4 vdd vdd pmos_lvt l=20n nfin=2
mp56 xc2 ref_rt c2u vdd pmos_lvt l=20n nfin=2
mn65 xc2 s4 vss vss nmos_lvt l=20n nfin=2
mp57 yc2 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn66 yc2 xc2 c2e vss nmos_lvt l=20n nfin=2
mn67 c2e ref_rt vss vss nmos_lvt l=20n nfin=2
mp58 zc2 yc2 vdd vdd pmos_lvt l=20n nfin=2
mn68 zc2 ref_rt c2h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn69 c2h yc2 vss vss nmos_lvt l=20n nfin=2
mp59 zcb2 zc2 vdd vdd pmos_lvt l=20n nfin=1
mn70 zcb2 zc2 vss vss nmos_lvt l=20n nfin=1
mp60 count2 zcb2 vdd vdd pmos_lvt l=20n nfin=2
mn71 count2 zcb2 vss vss nmos_lvt l=20n nfin=2

* count3 sampler
mp61 c3u s5 vdd vdd pmos_lvt l=20n nfin=2
mp62 xc3 ref_rt c3u vdd pmos_lvt l=20n nfin=2
mn72 xc3 s5 vss vss nmos_lvt l=20n nfin=2
mp63 yc3 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn73 yc3 xc3 c3e vss nmos_lvt l=20n nfin=2
mn74 c3e ref_rt vss vss nmos_lvt l=20n nfin=2
mp64 zc3 yc3 vdd vdd pmos_lvt l=20n nfin=2
mn75 zc3 ref_rt c3h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn76 c3h yc3 vss vss nmos_lvt l=20n nfin=2
mp65 zcb3 zc3 vdd vdd pmos_lvt l=20n nfin=1
mn77 zcb3 zc3 vss vss nmos_lvt l=20n nfin=1
mp66 count3 zcb3 vdd vdd pmos_lvt l=20n nfin=2
mn78 count3 zcb3 vss vss nmos_lvt l=20n nfin=2

* count4 sampler
mp67 c4u s6 vdd vdd pmos_lvt l=20n nfin=2
mp68 xc4 ref_rt c4u vdd pmos_lvt l=20n nfin=2
mn79 xc4 s6 vss vss nmos_lvt l=20n nfin=2
mp69 yc4 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn80 yc4 xc4 c4e vss nmos_lvt l=20n nfin=2
mn81 c4e ref_rt vss vss nmos_lvt l=20n nfin=2
mp70 zc4 yc4 vdd vdd pmos_lvt l=20n nfin=2
mn82 zc4 ref_rt c4h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn83 c4h yc4 vss vss nmos_lvt l=20n nfin=2
mp71 zcb4 zc4 vdd vdd pmos_lvt l=20n nfin=1
mn84 zcb4 zc4 vss vss nmos_lvt l=20n nfin=1
mp72 count4 zcb4 vdd vdd pmos_lvt l=20n nfin=2
mn85 count4 zcb4 vss vss nmos_lvt l=20n nfin=2

* count5 sampler
mp73 c5u s7 vdd vdd pmos_lvt l=20n nfin=2
mp74 xc5 ref_rt c5u vdd pmos_lvt l=20n nfin=2
mn86 xc5 s7 vss vss nmos_lvt l=20n nfin=2
mp75 yc5 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn87 yc5 xc5 c5e vss nmos_lvt l=20n nfin=2
mn88 c5e ref_rt vss vss nmos_lvt l=20n nfin=2
mp76 zc5 yc5 vdd vdd pmos_lvt l=20n nfin=2
mn89 zc5 ref_rt c5h vss nmos_lvt l=20n nfin=2 $ clock device on top keeps q off this stack node while it holds
mn90 c5h yc5 vss vss nmos_lvt l=20n nfin=2
mp77 zcb5 zc5 vdd vdd pmos_lvt l=20n nfin=1
mn91 zcb5 zc5 vss vss nmos_lvt l=20n nfin=1
mp78 count5 zcb5 vdd vdd pmos_lvt l=20n nfin=2
mn92 count5 zcb5 vss vss nmos_lvt l=20n nfin=2

* wire loads
cw1 t1u vss {0.15f*cap_scale*wire_scale}
cw2 x1 vss {0.15f*cap_scale*wire_scale}
cw3 y1 vss {0.15f*cap_scale*wire_scale}
cw4 t1e vss {0.15f*cap_scale*wire_scale}
cw5 s1 vss {0.15f*cap_scale*wire_scale}
cw6 t1h vss {0.15f*cap_scale*wire_scale}
cw7 b1 vss {0.15f*cap_scale*wire_scale}
cw8 t2u vss {0.15f*cap_scale*wire_scale}
cw9 x2 vss {0.15f*cap_scale*wire_scale}
cw10 y2 vss {0.15f*cap_scale*wire_scale}
cw11 t2e vss {0.15f*cap_scale*wire_scale}
cw12 s2 vss {0.15f*cap_scale*wire_scale}
cw13 t2h vss {0.15f*cap_scale*wire_scale}
cw14 b2 vss {0.15f*cap_scale*wire_scale}
cw15 t3u vss {0.15f*cap_scale*wire_scale}
cw16 x3 vss {0.15f*cap_scale*wire_scale}
cw17 y3 vss {0.15f*cap_scale*wire_scale}
cw18 t3e vss {0.15f*cap_scale*wire_scale}
cw19 s3 vss {0.15f*cap_scale*wire_scale}
cw20 t3h vss {0.15f*cap_scale*wire_scale}
cw21 b3 vss {0.15f*cap_scale*wire_scale}
cw22 t4u vss {0.15f*cap_scale*wire_scale}
cw23 x4 vss {0.15f*cap_scale*wire_scale}
cw24 y4 vss {0.15f*cap_scale*wire_scale}
cw25 t4e vss {0.15f*cap_scale*wire_scale}
cw26 s4 vss {0.15f*cap_scale*wire_scale}
cw27 t4h vss {0.15f*cap_scale*wire_scale}
cw28 b4 vss {0.15f*cap_scale*wire_scale}
cw29 t5u vss {0.15f*cap_scale*wire_scale}
cw30 x5 vss {0.15f*cap_scale*wire_scale}
cw31 y5 vss {0.15f*cap_scale*wire_scale}
cw32 t5e vss {0.15f*cap_scale*wire_scale}
cw33 s5 vss {0.15f*cap_scale*wire_scale}
cw34 t5h vss {0.15f*cap_scale*wire_scale}
cw35 b5 vss {0.15f*cap_scale*wire_scale}
cw36 t6u vss {0.15f*cap_scale*wire_scale}
cw37 x6 vss {0.15f*cap_scale*wire_scale}
cw38 y6 vss {0.15f*cap_scale*wire_scale}
cw39 t6e vss {0.15f*cap_scale*wire_scale}
cw40 s6 vss {0.15f*cap_scale*wire_scale}
cw41 t6h vss {0.15f*cap_scale*wire_scale}
cw42 b6 vss {0.15f*cap_scale*wire_scale}
cw43 t7u vss {0.15f*cap_scale*wire_scale}
cw44 x7 vss {0.15f*cap_scale*wire_scale}
cw45 y7 vss {0.15f*cap_scale*wire_scale}
cw46 t7e vss {0.15f*cap_scale*wire_scale}
cw47 s7 vss {0.15f*cap_scale*wire_scale}
cw48 t7h vss {0.15f*cap_scale*wire_scale}
cw49 b7 vss {0.15f*cap_scale*wire_scale}
cw50 refb vss {0.15f*cap_scale*wire_scale}
cw51 ru vss {0.15f*cap_scale*wire_scale}
cw52 xr vss {0.15f*cap_scale*wire_scale}
cw53 yr vss {0.15f*cap_scale*wire_scale}
cw54 re vss {0.15f*cap_scale*wire_scale}
cw55 zr vss {0.15f*cap_scale*wire_scale}
cw56 rh vss {0.15f*cap_scale*wire_scale}
cw57 zrb vss {0.15f*cap_scale*wire_scale}
cw58 ref_rt vss {0.15f*cap_scale*wire_scale}
cw59 c0u vss {0.15f*cap_scale*wire_scale}
cw60 xc0 vss {0.15f*cap_scale*wire_scale}
cw61 yc0 vss {0.15f*cap_scale*wire_scale}
cw62 c0e vss {0.15f*cap_scale*wire_scale}
cw63 zc0 vss {0.15f*cap_scale*wire_scale}
cw64 c0h vss {0.15f*cap_scale*wire_scale}
cw65 zcb0 vss {0.15f*cap_scale*wire_scale}
cw66 count0 vss {0.15f*cap_scale*wire_scale}
cw67 c1u vss {0.15f*cap_scale*wire_scale}
cw68 xc1 vss {0.15f*cap_scale*wire_scale}
cw69 yc1 vss {0.15f*cap_scale*wire_scale}
cw70 c1e vss {0.15f*cap_scale*wire_scale}
cw71 zc1 vss {0.15f*cap_scale*wire_scale}
cw72 c1h vss {0.15f*cap_scale*wire_scale}
cw73 zcb1 vss {0.15f*cap_scale*wire_scale}
cw74 count1 vss {0.15f*cap_scale*wire_scale}
cw75 c2u vss {0.15f*cap_scale*wire_scale}
cw76 xc2 vss {0.15f*cap_scale*wire_scale}
cw77 yc2 vss {0.15f*cap_scale*wire_scale}
cw78 c2e vss {0.15f*cap_scale*wire_scale}
cw79 zc2 vss {0.15f*cap_scale*wire_scale}
cw80 c2h vss {0.15f*cap_scale*wire_scale}
cw81 zcb2 vss {0.15f*cap_scale*wire_scale}
cw82 count2 vss {0.15f*cap_scale*wire_scale}
cw83 c3u vss {0.15f*cap_scale*wire_scale}
cw84 xc3 vss {0.15f*cap_scale*wire_scale}
cw85 yc3 vss {0.15f*cap_scale*wire_scale}
cw86 c3e vss {0.15f*cap_scale*wire_scale}
cw87 zc3 vss {0.15f*cap_scale*wire_scale}
cw88 c3h vss {0.15f*cap_scale*wire_scale}
cw89 zcb3 vss {0.15f*cap_scale*wire_scale}
cw90 count3 vss {0.15f*cap_scale*wire_scale}
cw91 c4u vss {0.15f*cap_scale*wire_scale}
cw92 xc4 vss {0.15f*cap_scale*wire_scale}
cw93 yc4 vss {0.15f*cap_scale*wire_scale}
cw94 c4e vss {0.15f*cap_scale*wire_scale}
cw95 zc4 vss {0.15f*cap_scale*wire_scale}
cw96 c4h vss {0.15f*cap_scale*wire_scale}
cw97 zcb4 vss {0.15f*cap_scale*wire_scale}
cw98 count4 vss {0.15f*cap_scale*wire_scale}
cw99 c5u vss {0.15f*cap_scale*wire_scale}
cw100 xc5 vss {0.15f*cap_scale*wire_scale}
cw101 yc5 vss {0.15f*cap_scale*wire_scale}
cw102 c5e vss {0.15f*cap_scale*wire_scale}
cw103 zc5 vss {0.15f*cap_scale*wire_scale}
cw104 c5h vss {0.15f*cap_scale*wire_scale}
cw105 zcb5 vss {0.15f*cap_scale*wire_scale}
cw106 count5 vss {0.15f*cap_scale*wire_scale}
.ends dco_counter
