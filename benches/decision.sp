* kurtile decision bench: seven comparators at 400 MHz
* written by benches/decks.py from the project's constants; edit that file, not this one
.param vcm=1.575
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5n 30p 30p 1.22n 2.5n)
Vphic phic 0 pulse(0 {vdd} 0.5n 30p 30p 0.2n 2.5n)
Vin vin 0 pwl(0 -200.0m 2.4000n -200.0m 2.4500n 1.0m 4.9000n 1.0m 4.9500n 200.0m 7.4000n 200.0m 7.4500n -1.0m 9.9000n -1.0m 9.9500n 0.0m 12.4000n 0.0m 12.4500n 0.0m 14.9000n 0.0m 14.9500n 0.0m 17.4000n 0.0m 17.4500n 0.0m 19.9000n 0.0m 19.9500n 0.0m 22.4000n 0.0m 22.4500n 0.0m 24.9000n 0.0m 24.9500n 0.0m 27.4000n 0.0m 27.4500n 0.0m 29.9000n 0.0m 29.9500n 0.0m 32.4000n 0.0m 32.4500n 0.0m)
Eup vup 0 vol='vcm+v(vin)/2'
Eun vun 0 vol='vcm-v(vin)/2'
Elp vlp 0 vol='vcm+v(vin)/2'
Eln vln 0 vol='vcm-v(vin)/2'
Vtn tn 0 pwl(0 0 2.7000n 0 2.7500n 0 5.2000n 0 5.2500n 0 7.7000n 0 7.7500n 0 10.2000n 0 10.2500n {vdd} 12.7000n {vdd} 12.7500n {vdd} 15.2000n {vdd} 15.2500n {vdd} 17.7000n {vdd} 17.7500n {vdd} 20.2000n {vdd} 20.2500n {vdd} 22.7000n {vdd} 22.7500n 0 25.2000n 0 25.2500n 0 27.7000n 0 27.7500n 0 30.2000n 0 30.2500n 0 32.7000n 0 32.7500n 0)
Vtp tp 0 pwl(0 0 2.7000n 0 2.7500n 0 5.2000n 0 5.2500n 0 7.7000n 0 7.7500n 0 10.2000n 0 10.2500n 0 12.7000n 0 12.7500n 0 15.2000n 0 15.2500n 0 17.7000n 0 17.7500n 0 20.2000n 0 20.2500n 0 22.7000n 0 22.7500n {vdd} 25.2000n {vdd} 25.2500n {vdd} 27.7000n {vdd} 27.7500n {vdd} 30.2000n {vdd} 30.2500n {vdd} 32.7000n {vdd} 32.7500n {vdd})
X1 vdd 0 clk phic vup vun vlp vln outp1 outn1
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q1
Cp1 outp1 0 10f
Cn1 outn1 0 10f
X2 vdd 0 clk phic vup vun vlp vln outp2 outn2
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q2
Cp2 outp2 0 10f
Cn2 outn2 0 10f
X3 vdd 0 clk phic vup vun vlp vln outp3 outn3
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q3
Cp3 outp3 0 10f
Cn3 outn3 0 10f
X4 vdd 0 clk phic vup vun vlp vln outp4 outn4
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q4
Cp4 outp4 0 10f
Cn4 outn4 0 10f
X5 vdd 0 clk phic vup vun vlp vln outp5 outn5
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q5
Cp5 outp5 0 10f
Cn5 outn5 0 10f
X6 vdd 0 clk phic vup vun vlp vln outp6 outn6
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q6
Cp6 outp6 0 10f
Cn6 outn6 0 10f
X7 vdd 0 clk phic vup vun vlp vln outp7 outn7
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q7
Cp7 outp7 0 10f
Cn7 outn7 0 10f
.control
set num_threads=1
tran 20p 35.200n
let vhalf = v(vdd)[0] / 2
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
meas tran tout1_1 when v(outp1)=$&vhalf rise=1 td=3.0n
meas tran tout1_3 when v(outn1)=$&vhalf rise=1 td=8.0n
meas tran vp1_0 find v(outp1) at=1.6000n
meas tran vn1_0 find v(outn1) at=1.6000n
meas tran vp1_1 find v(outp1) at=4.1000n
meas tran vn1_1 find v(outn1) at=4.1000n
meas tran vp1_2 find v(outp1) at=6.6000n
meas tran vn1_2 find v(outn1) at=6.6000n
meas tran vp1_3 find v(outp1) at=9.1000n
meas tran vn1_3 find v(outn1) at=9.1000n
let cm1 = v(x1.op) + v(x1.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts1_1 when cm1=$&level fall=1 td=3.0n
let diff1 = v(x1.op) - v(x1.on)
meas tran d1_1 find diff1 at=$&ts1_1
let cm1 = v(x1.op) + v(x1.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts1_3 when cm1=$&level fall=1 td=8.0n
let diff1 = v(x1.op) - v(x1.on)
meas tran d1_3 find diff1 at=$&ts1_3
meas tran tout2_1 when v(outp2)=$&vhalf rise=1 td=3.0n
meas tran tout2_3 when v(outn2)=$&vhalf rise=1 td=8.0n
meas tran vp2_0 find v(outp2) at=1.6000n
meas tran vn2_0 find v(outn2) at=1.6000n
meas tran vp2_1 find v(outp2) at=4.1000n
meas tran vn2_1 find v(outn2) at=4.1000n
meas tran vp2_2 find v(outp2) at=6.6000n
meas tran vn2_2 find v(outn2) at=6.6000n
meas tran vp2_3 find v(outp2) at=9.1000n
meas tran vn2_3 find v(outn2) at=9.1000n
let cm2 = v(x2.op) + v(x2.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts2_1 when cm2=$&level fall=1 td=3.0n
let diff2 = v(x2.op) - v(x2.on)
meas tran d2_1 find diff2 at=$&ts2_1
let cm2 = v(x2.op) + v(x2.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts2_3 when cm2=$&level fall=1 td=8.0n
let diff2 = v(x2.op) - v(x2.on)
meas tran d2_3 find diff2 at=$&ts2_3
meas tran tout3_1 when v(outp3)=$&vhalf rise=1 td=3.0n
meas tran tout3_3 when v(outn3)=$&vhalf rise=1 td=8.0n
meas tran vp3_0 find v(outp3) at=1.6000n
meas tran vn3_0 find v(outn3) at=1.6000n
meas tran vp3_1 find v(outp3) at=4.1000n
meas tran vn3_1 find v(outn3) at=4.1000n
meas tran vp3_2 find v(outp3) at=6.6000n
meas tran vn3_2 find v(outn3) at=6.6000n
meas tran vp3_3 find v(outp3) at=9.1000n
meas tran vn3_3 find v(outn3) at=9.1000n
let cm3 = v(x3.op) + v(x3.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts3_1 when cm3=$&level fall=1 td=3.0n
let diff3 = v(x3.op) - v(x3.on)
meas tran d3_1 find diff3 at=$&ts3_1
let cm3 = v(x3.op) + v(x3.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts3_3 when cm3=$&level fall=1 td=8.0n
let diff3 = v(x3.op) - v(x3.on)
meas tran d3_3 find diff3 at=$&ts3_3
meas tran tout4_1 when v(outp4)=$&vhalf rise=1 td=3.0n
meas tran tout4_3 when v(outn4)=$&vhalf rise=1 td=8.0n
meas tran vp4_0 find v(outp4) at=1.6000n
meas tran vn4_0 find v(outn4) at=1.6000n
meas tran vp4_1 find v(outp4) at=4.1000n
meas tran vn4_1 find v(outn4) at=4.1000n
meas tran vp4_2 find v(outp4) at=6.6000n
meas tran vn4_2 find v(outn4) at=6.6000n
meas tran vp4_3 find v(outp4) at=9.1000n
meas tran vn4_3 find v(outn4) at=9.1000n
let cm4 = v(x4.op) + v(x4.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts4_1 when cm4=$&level fall=1 td=3.0n
let diff4 = v(x4.op) - v(x4.on)
meas tran d4_1 find diff4 at=$&ts4_1
let cm4 = v(x4.op) + v(x4.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts4_3 when cm4=$&level fall=1 td=8.0n
let diff4 = v(x4.op) - v(x4.on)
meas tran d4_3 find diff4 at=$&ts4_3
meas tran tout5_1 when v(outp5)=$&vhalf rise=1 td=3.0n
meas tran tout5_3 when v(outn5)=$&vhalf rise=1 td=8.0n
meas tran vp5_0 find v(outp5) at=1.6000n
meas tran vn5_0 find v(outn5) at=1.6000n
meas tran vp5_1 find v(outp5) at=4.1000n
meas tran vn5_1 find v(outn5) at=4.1000n
meas tran vp5_2 find v(outp5) at=6.6000n
meas tran vn5_2 find v(outn5) at=6.6000n
meas tran vp5_3 find v(outp5) at=9.1000n
meas tran vn5_3 find v(outn5) at=9.1000n
let cm5 = v(x5.op) + v(x5.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts5_1 when cm5=$&level fall=1 td=3.0n
let diff5 = v(x5.op) - v(x5.on)
meas tran d5_1 find diff5 at=$&ts5_1
let cm5 = v(x5.op) + v(x5.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts5_3 when cm5=$&level fall=1 td=8.0n
let diff5 = v(x5.op) - v(x5.on)
meas tran d5_3 find diff5 at=$&ts5_3
meas tran tout6_1 when v(outp6)=$&vhalf rise=1 td=3.0n
meas tran tout6_3 when v(outn6)=$&vhalf rise=1 td=8.0n
meas tran vp6_0 find v(outp6) at=1.6000n
meas tran vn6_0 find v(outn6) at=1.6000n
meas tran vp6_1 find v(outp6) at=4.1000n
meas tran vn6_1 find v(outn6) at=4.1000n
meas tran vp6_2 find v(outp6) at=6.6000n
meas tran vn6_2 find v(outn6) at=6.6000n
meas tran vp6_3 find v(outp6) at=9.1000n
meas tran vn6_3 find v(outn6) at=9.1000n
let cm6 = v(x6.op) + v(x6.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts6_1 when cm6=$&level fall=1 td=3.0n
let diff6 = v(x6.op) - v(x6.on)
meas tran d6_1 find diff6 at=$&ts6_1
let cm6 = v(x6.op) + v(x6.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts6_3 when cm6=$&level fall=1 td=8.0n
let diff6 = v(x6.op) - v(x6.on)
meas tran d6_3 find diff6 at=$&ts6_3
meas tran tout7_1 when v(outp7)=$&vhalf rise=1 td=3.0n
meas tran tout7_3 when v(outn7)=$&vhalf rise=1 td=8.0n
meas tran vp7_0 find v(outp7) at=1.6000n
meas tran vn7_0 find v(outn7) at=1.6000n
meas tran vp7_1 find v(outp7) at=4.1000n
meas tran vn7_1 find v(outn7) at=4.1000n
meas tran vp7_2 find v(outp7) at=6.6000n
meas tran vn7_2 find v(outn7) at=6.6000n
meas tran vp7_3 find v(outp7) at=9.1000n
meas tran vn7_3 find v(outn7) at=9.1000n
let cm7 = v(x7.op) + v(x7.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts7_1 when cm7=$&level fall=1 td=3.0n
let diff7 = v(x7.op) - v(x7.on)
meas tran d7_1 find diff7 at=$&ts7_1
let cm7 = v(x7.op) + v(x7.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts7_3 when cm7=$&level fall=1 td=8.0n
let diff7 = v(x7.op) - v(x7.on)
meas tran d7_3 find diff7 at=$&ts7_3
let out_vdd = -i(vdd)
let pos_vdd = out_vdd * (out_vdd gt 0)
meas tran q_vdd_0 integ pos_vdd from=12.6000n to=22.6000n
meas tran q_vdd_1 integ pos_vdd from=25.1000n to=35.1000n
let out_vclk = -i(vclk)
let pos_vclk = out_vclk * (out_vclk gt 0)
meas tran q_vclk_0 integ pos_vclk from=12.6000n to=22.6000n
meas tran q_vclk_1 integ pos_vclk from=25.1000n to=35.1000n
let out_vphic = -i(vphic)
let pos_vphic = out_vphic * (out_vphic gt 0)
meas tran q_vphic_0 integ pos_vphic from=12.6000n to=22.6000n
meas tran q_vphic_1 integ pos_vphic from=25.1000n to=35.1000n
let out_vtp = -i(vtp)
let pos_vtp = out_vtp * (out_vtp gt 0)
meas tran q_vtp_0 integ pos_vtp from=12.6000n to=22.6000n
meas tran q_vtp_1 integ pos_vtp from=25.1000n to=35.1000n
let out_vtn = -i(vtn)
let pos_vtn = out_vtn * (out_vtn gt 0)
meas tran q_vtn_0 integ pos_vtn from=12.6000n to=22.6000n
meas tran q_vtn_1 integ pos_vtn from=25.1000n to=35.1000n
echo "simulated_ns = 35.200"
.endc
.end
