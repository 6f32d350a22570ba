.subckt dco_counter in ref ref_rt count5 count4 count3 count2 count1 count0 vdd vss

* stage 1
mp1 t1u s1 vdd vdd pmos_lvt l=20n nfin=2
mp2 x1 in t1u vdd pmos_lvt l=20n nfin=2
mn1 x1 s1 vss vss nmos_lvt l=20n nfin=2
mp3 y1 in vdd vdd pmos_lvt l=20n nfin=2
mn2 y1 x1 t1e vss nmos_lvt l=20n nfin=2
mn3 t1e in vss vss nmos_lvt l=20n nfin=2
mp4 s1 y1 vdd vdd pmos_lvt l=20n nfin=3
mn4 s1 in t1h vss nmos_lvt l=20n nfin=3
mn5 t1h y1 vss vss nmos_lvt l=20n nfin=3

* stage 2
mp5 t2u s2 vdd vdd pmos_lvt l=20n nfin=2
mp6 x2 s1 t2u vdd pmos_lvt l=20n nfin=2
mn6 x2 s2 vss vss nmos_lvt l=20n nfin=2
mp7 y2 s1 vdd vdd pmos_lvt l=20n nfin=2
mn7 y2 x2 t2e vss nmos_lvt l=20n nfin=2
mn8 t2e s1 vss vss nmos_lvt l=20n nfin=2
mp8 s2 y2 vdd vdd pmos_lvt l=20n nfin=3
mn9 s2 s1 t2h vss nmos_lvt l=20n nfin=3
mn10 t2h y2 vss vss nmos_lvt l=20n nfin=3

* stage 3
mp9 t3u s3 vdd vdd pmos_lvt l=20n nfin=2
mp10 x3 s2 t3u vdd pmos_lvt l=20n nfin=2
mn11 x3 s3 vss vss nmos_lvt l=20n nfin=2
mp11 y3 s2 vdd vdd pmos_lvt l=20n nfin=2
mn12 y3 x3 t3e vss nmos_lvt l=20n nfin=2
mn13 t3e s2 vss vss nmos_lvt l=20n nfin=2
mp12 s3 y3 vdd vdd pmos_lvt l=20n nfin=3
mn14 s3 s2 t3h vss nmos_lvt l=20n nfin=3
mn15 t3h y3 vss vss nmos_lvt l=20n nfin=3

* stage 4
mp13 t4u s4 vdd vdd pmos_lvt l=20n nfin=2
mp14 x4 s3 t4u vdd pmos_lvt l=20n nfin=2
mn16 x4 s4 vss vss nmos_lvt l=20n nfin=2
mp15 y4 s3 vdd vdd pmos_lvt l=20n nfin=2
mn17 y4 x4 t4e vss nmos_lvt l=20n nfin=2
mn18 t4e s3 vss vss nmos_lvt l=20n nfin=2
mp16 s4 y4 vdd vdd pmos_lvt l=20n nfin=3
mn19 s4 s3 t4h vss nmos_lvt l=20n nfin=3
mn20 t4h y4 vss vss nmos_lvt l=20n nfin=3

* stage 5
mp17 t5u s5 vdd vdd pmos_lvt l=20n nfin=2
mp18 x5 s4 t5u vdd pmos_lvt l=20n nfin=2
mn21 x5 s5 vss vss nmos_lvt l=20n nfin=2
mp19 y5 s4 vdd vdd pmos_lvt l=20n nfin=2
mn22 y5 x5 t5e vss nmos_lvt l=20n nfin=2
mn23 t5e s4 vss vss nmos_lvt l=20n nfin=2
mp20 s5 y5 vdd vdd pmos_lvt l=20n nfin=3
mn24 s5 s4 t5h vss nmos_lvt l=20n nfin=3
mn25 t5h y5 vss vss nmos_lvt l=20n nfin=3

* stage 6
mp21 t6u s6 vdd vdd pmos_lvt l=20n nfin=2
mp22 x6 s5 t6u vdd pmos_lvt l=20n nfin=2
mn26 x6 s6 vss vss nmos_lvt l=20n nfin=2
mp23 y6 s5 vdd vdd pmos_lvt l=20n nfin=2
mn27 y6 x6 t6e vss nmos_lvt l=20n nfin=2
mn28 t6e s5 vss vss nmos_lvt l=20n nfin=2
mp24 s6 y6 vdd vdd pmos_lvt l=20n nfin=3
mn29 s6 s5 t6h vss nmos_lvt l=20n nfin=3
mn30 t6h y6 vss vss nmos_lvt l=20n nfin=3

* stage 7
mp25 t7u s7 vdd vdd pmos_lvt l=20n nfin=2
mp26 x7 s6 t7u vdd pmos_lvt l=20n nfin=2
mn31 x7 s7 vss vss nmos_lvt l=20n nfin=2
mp27 y7 s6 vdd vdd pmos_lvt l=20n nfin=2
mn32 y7 x7 t7e vss nmos_lvt l=20n nfin=2
mn33 t7e s6 vss vss nmos_lvt l=20n nfin=2
mp28 s7 y7 vdd vdd pmos_lvt l=20n nfin=3
mn34 s7 s6 t7h vss nmos_lvt l=20n nfin=3
mn35 t7h y7 vss vss nmos_lvt l=20n nfin=3

* reference retimed on the falling edge of stage 1
mp29 b1 s1 vdd vdd pmos_lvt l=20n nfin=1
mn36 b1 s1 vss vss nmos_lvt l=20n nfin=1
mp30 refb ref vdd vdd pmos_lvt l=20n nfin=2
mn37 refb ref vss vss nmos_lvt l=20n nfin=2
mp31 ru refb vdd vdd pmos_lvt l=20n nfin=2
mp32 xr b1 ru vdd pmos_lvt l=20n nfin=2
mn38 xr refb vss vss nmos_lvt l=20n nfin=2
mp33 yr b1 vdd vdd pmos_lvt l=20n nfin=2
mn39 yr xr re vss nmos_lvt l=20n nfin=2
mn40 re b1 vss vss nmos_lvt l=20n nfin=2
mp34 zr yr vdd vdd pmos_lvt l=20n nfin=2
mn41 zr b1 rh vss nmos_lvt l=20n nfin=2
mn42 rh yr vss vss nmos_lvt l=20n nfin=2
mp35 zrb zr vdd vdd pmos_lvt l=20n nfin=2
mn43 zrb zr vss vss nmos_lvt l=20n nfin=2
mp36 ref_rt zrb vdd vdd pmos_lvt l=20n nfin=4 $ six samplers and the logic
mn44 ref_rt zrb vss vss nmos_lvt l=20n nfin=4

* count0 sampler
mp37 c0u s2 vdd vdd pmos_lvt l=20n nfin=2
mp38 xc0 ref_rt c0u vdd pmos_lvt l=20n nfin=2
mn45 xc0 s2 vss vss nmos_lvt l=20n nfin=2
mp39 yc0 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn46 yc0 xc0 c0e vss nmos_lvt l=20n nfin=2
mn47 c0e ref_rt vss vss nmos_lvt l=20n nfin=2
mp40 zc0 yc0 vdd vdd pmos_lvt l=20n nfin=2
mn48 zc0 ref_rt c0h vss nmos_lvt l=20n nfin=2
mn49 c0h yc0 vss vss nmos_lvt l=20n nfin=2
mp41 zcb0 zc0 vdd vdd pmos_lvt l=20n nfin=1
mn50 zcb0 zc0 vss vss nmos_lvt l=20n nfin=1
mp42 count0 zcb0 vdd vdd pmos_lvt l=20n nfin=2
mn51 count0 zcb0 vss vss nmos_lvt l=20n nfin=2

* count1 sampler
mp43 c1u s3 vdd vdd pmos_lvt l=20n nfin=2
mp44 xc1 ref_rt c1u vdd pmos_lvt l=20n nfin=2
mn52 xc1 s3 vss vss nmos_lvt l=20n nfin=2
mp45 yc1 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn53 yc1 xc1 c1e vss nmos_lvt l=20n nfin=2
mn54 c1e ref_rt vss vss nmos_lvt l=20n nfin=2
mp46 zc1 yc1 vdd vdd pmos_lvt l=20n nfin=2
mn55 zc1 ref_rt c1h vss nmos_lvt l=20n nfin=2
mn56 c1h yc1 vss vss nmos_lvt l=20n nfin=2
mp47 zcb1 zc1 vdd vdd pmos_lvt l=20n nfin=1
mn57 zcb1 zc1 vss vss nmos_lvt l=20n nfin=1
mp48 count1 zcb1 vdd vdd pmos_lvt l=20n nfin=2
mn58 count1 zcb1 vss vss nmos_lvt l=20n nfin=2

* count2 sampler
mp49 c2u s4 vdd vdd pmos_lvt l=20n nfin=2
mp50 xc2 ref_rt c2u vdd pmos_lvt l=20n nfin=2
mn59 xc2 s4 vss vss nmos_lvt l=20n nfin=2
mp51 yc2 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn60 yc2 xc2 c2e vss nmos_lvt l=20n nfin=2
mn61 c2e ref_rt vss vss nmos_lvt l=20n nfin=2
mp52 zc2 yc2 vdd vdd pmos_lvt l=20n nfin=2
mn62 zc2 ref_rt c2h vss nmos_lvt l=20n nfin=2
mn63 c2h yc2 vss vss nmos_lvt l=20n nfin=2
mp53 zcb2 zc2 vdd vdd pmos_lvt l=20n nfin=1
mn64 zcb2 zc2 vss vss nmos_lvt l=20n nfin=1
mp54 count2 zcb2 vdd vdd pmos_lvt l=20n nfin=2
mn65 count2 zcb2 vss vss nmos_lvt l=20n nfin=2

* count3 sampler
mp55 c3u s5 vdd vdd pmos_lvt l=20n nfin=2
mp56 xc3 ref_rt c3u vdd pmos_lvt l=20n nfin=2
mn66 xc3 s5 vss vss nmos_lvt l=20n nfin=2
mp57 yc3 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn67 yc3 xc3 c3e vss nmos_lvt l=20n nfin=2
mn68 c3e ref_rt vss vss nmos_lvt l=20n nfin=2
mp58 zc3 yc3 vdd vdd pmos_lvt l=20n nfin=2
mn69 zc3 ref_rt c3h vss nmos_lvt l=20n nfin=2
mn70 c3h yc3 vss vss nmos_lvt l=20n nfin=2
mp59 zcb3 zc3 vdd vdd pmos_lvt l=20n nfin=1
mn71 zcb3 zc3 vss vss nmos_lvt l=20n nfin=1
mp60 count3 zcb3 vdd vdd pmos_lvt l=20n nfin=2
mn72 count3 zcb3 vss vss nmos_lvt l=20n nfin=2

* count4 sampler
mp61 c4u s6 vdd vdd pmos_lvt l=20n nfin=2
mp62 xc4 ref_rt c4u vdd pmos_lvt l=20n nfin=2
mn73 xc4 s6 vss vss nmos_lvt l=20n nfin=2
mp63 yc4 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn74 yc4 xc4 c4e vss nmos_lvt l=20n nfin=2
mn75 c4e ref_rt vss vss nmos_lvt l=20n nfin=2
mp64 zc4 yc4 vdd vdd pmos_lvt l=20n nfin=2
mn76 zc4 ref_rt c4h vss nmos_lvt l=20n nfin=2
mn77 c4h yc4 vss vss nmos_lvt l=20n nfin=2
mp65 zcb4 zc4 vdd vdd pmos_lvt l=20n nfin=1
mn78 zcb4 zc4 vss vss nmos_lvt l=20n nfin=1
mp66 count4 zcb4 vdd vdd pmos_lvt l=20n nfin=2
mn79 count4 zcb4 vss vss nmos_lvt l=20n nfin=2

* count5 sampler
mp67 c5u s7 vdd vdd pmos_lvt l=20n nfin=2
mp68 xc5 ref_rt c5u vdd pmos_lvt l=20n nfin=2
mn80 xc5 s7 vss vss nmos_lvt l=20n nfin=2
mp69 yc5 ref_rt vdd vdd pmos_lvt l=20n nfin=2
mn81 yc5 xc5 c5e vss nmos_lvt l=20n nfin=2
mn82 c5e ref_rt vss vss nmos_lvt l=20n nfin=2
mp70 zc5 yc5 vdd vdd pmos_lvt l=20n nfin=2
mn83 zc5 ref_rt c5h vss nmos_lvt l=20n nfin=2
mn84 c5h yc5 vss vss nmos_lvt l=20n nfin=2
mp71 zcb5 zc5 vdd vdd pmos_lvt l=20n nfin=1
mn85 zcb5 zc5 vss vss nmos_lvt l=20n nfin=1
mp72 count5 zcb5 vdd vdd pmos_lvt l=20n nfin=2
mn86 count5 zcb5 vss vss nmos_lvt l=20n nfin=2

* wire loads
cw1 t1u vss {0.15f*cap_scale*wire_scale}
cw2 x1 vss {0.15f*cap_scale*wire_scale}
cw3 y1 vss {0.15f*cap_scale*wire_scale}
cw4 t1e vss {0.15f*cap_scale*wire_scale}
cw5 s1 vss {0.15f*cap_scale*wire_scale}
cw6 t1h vss {0.15f*cap_scale*wire_scale}
cw7 t2u vss {0.15f*cap_scale*wire_scale}
cw8 x2 vss {0.15f*cap_scale*wire_scale}
cw9 y2 vss {0.15f*cap_scale*wire_scale}
cw10 t2e vss {0.15f*cap_scale*wire_scale}
cw11 s2 vss {0.15f*cap_scale*wire_scale}
cw12 t2h vss {0.15f*cap_scale*wire_scale}
cw13 t3u vss {0.15f*cap_scale*wire_scale}
cw14 x3 vss {0.15f*cap_scale*wire_scale}
cw15 y3 vss {0.15f*cap_scale*wire_scale}
cw16 t3e vss {0.15f*cap_scale*wire_scale}
cw17 s3 vss {0.15f*cap_scale*wire_scale}
cw18 t3h vss {0.15f*cap_scale*wire_scale}
cw19 t4u vss {0.15f*cap_scale*wire_scale}
cw20 x4 vss {0.15f*cap_scale*wire_scale}
cw21 y4 vss {0.15f*cap_scale*wire_scale}
cw22 t4e vss {0.15f*cap_scale*wire_scale}
cw23 s4 vss {0.15f*cap_scale*wire_scale}
cw24 t4h vss {0.15f*cap_scale*wire_scale}
cw25 t5u vss {0.15f*cap_scale*wire_scale}
cw26 x5 vss {0.15f*cap_scale*wire_scale}
cw27 y5 vss {0.15f*cap_scale*wire_scale}
cw28 t5e vss {0.15f*cap_scale*wire_scale}
cw29 s5 vss {0.15f*cap_scale*wire_scale}
cw30 t5h vss {0.15f*cap_scale*wire_scale}
cw31 t6u vss {0.15f*cap_scale*wire_scale}
cw32 x6 vss {0.15f*cap_scale*wire_scale}
cw33 y6 vss {0.15f*cap_scale*wire_scale}
cw34 t6e vss {0.15f*cap_scale*wire_scale}
cw35 s6 vss {0.15f*cap_scale*wire_scale}
cw36 t6h vss {0.15f*cap_scale*wire_scale}
cw37 t7u vss {0.15f*cap_scale*wire_scale}
cw38 x7 vss {0.15f*cap_scale*wire_scale}
cw39 y7 vss {0.15f*cap_scale*wire_scale}
cw40 t7e vss {0.15f*cap_scale*wire_scale}
cw41 s7 vss {0.15f*cap_scale*wire_scale}
cw42 t7h vss {0.15f*cap_scale*wire_scale}
cw43 b1 vss {0.15f*cap_scale*wire_scale}
cw44 refb vss {0.15f*cap_scale*wire_scale}
cw45 ru vss {0.15f*cap_scale*wire_scale}
cw46 xr vss {0.15f*cap_scale*wire_scale}
cw47 yr vss {0.15f*cap_scale*wire_scale}
cw48 re vss {0.15f*cap_scale*wire_scale}
cw49 zr vss {0.15f*cap_scale*wire_scale}
cw50 rh vss {0.15f*cap_scale*wire_scale}
cw51 zrb vss {0.15f*cap_scale*wire_scale}
cw52 ref_rt vss {0.15f*cap_scale*wire_scale}
cw53 c0u vss {0.15f*cap_scale*wire_scale}
cw54 xc0 vss {0.15f*cap_scale*wire_scale}
cw55 yc0 vss {0.15f*cap_scale*wire_scale}
cw56 c0e vss {0.15f*cap_scale*wire_scale}
cw57 zc0 vss {0.15f*cap_scale*wire_scale}
cw58 c0h vss {0.15f*cap_scale*wire_scale}
cw59 zcb0 vss {0.15f*cap_scale*wire_scale}
cw60 count0 vss {0.15f*cap_scale*wire_scale}
cw61 c1u vss {0.15f*cap_scale*wire_scale}
cw62 xc1 vss {0.15f*cap_scale*wire_scale}
cw63 yc1 vss {0.15f*cap_scale*wire_scale}
cw64 c1e vss {0.15f*cap_scale*wire_scale}
cw65 zc1 vss {0.15f*cap_scale*wire_scale}
cw66 c1h vss {0.15f*cap_scale*wire_scale}
cw67 zcb1 vss {0.15f*cap_scale*wire_scale}
cw68 count1 vss {0.15f*cap_scale*wire_scale}
cw69 c2u vss {0.15f*cap_scale*wire_scale}
cw70 xc2 vss {0.15f*cap_scale*wire_scale}
cw71 yc2 vss {0.15f*cap_scale*wire_scale}
cw72 c2e vss {0.15f*cap_scale*wire_scale}
cw73 zc2 vss {0.15f*cap_scale*wire_scale}
cw74 c2h vss {0.15f*cap_scale*wire_scale}
cw75 zcb2 vss {0.15f*cap_scale*wire_scale}
cw76 count2 vss {0.15f*cap_scale*wire_scale}
cw77 c3u vss {0.15f*cap_scale*wire_scale}
cw78 xc3 vss {0.15f*cap_scale*wire_scale}
cw79 yc3 vss {0.15f*cap_scale*wire_scale}
cw80 c3e vss {0.15f*cap_scale*wire_scale}
cw81 zc3 vss {0.15f*cap_scale*wire_scale}
cw82 c3h vss {0.15f*cap_scale*wire_scale}
cw83 zcb3 vss {0.15f*cap_scale*wire_scale}
cw84 count3 vss {0.15f*cap_scale*wire_scale}
cw85 c4u vss {0.15f*cap_scale*wire_scale}
cw86 xc4 vss {0.15f*cap_scale*wire_scale}
cw87 yc4 vss {0.15f*cap_scale*wire_scale}
cw88 c4e vss {0.15f*cap_scale*wire_scale}
cw89 zc4 vss {0.15f*cap_scale*wire_scale}
cw90 c4h vss {0.15f*cap_scale*wire_scale}
cw91 zcb4 vss {0.15f*cap_scale*wire_scale}
cw92 count4 vss {0.15f*cap_scale*wire_scale}
cw93 c5u vss {0.15f*cap_scale*wire_scale}
cw94 xc5 vss {0.15f*cap_scale*wire_scale}
cw95 yc5 vss {0.15f*cap_scale*wire_scale}
cw96 c5e vss {0.15f*cap_scale*wire_scale}
cw97 zc5 vss {0.15f*cap_scale*wire_scale}
cw98 c5h vss {0.15f*cap_scale*wire_scale}
cw99 zcb5 vss {0.15f*cap_scale*wire_scale}
cw100 count5 vss {0.15f*cap_scale*wire_scale}
.ends dco_counter
