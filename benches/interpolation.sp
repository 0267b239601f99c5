* kurtile interpolation bench: coarse thresholds of the seven cells
* written by benches/decks.py from the project's constants; edit that file, not this one
.param vcm=1.575
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5n 30p 30p 1.22n 2.5n)
Xpulse vdd 0 clk phic kt_pulse
Vtn tn 0 0
Vtp tp 0 0
Vvup1 vup1 0 pwl(0 1.7718750 2.4000n 1.7718750 2.4500n 1.7716250 4.9000n 1.7716250 4.9500n 1.7721250)
Vvun1 vun1 0 pwl(0 1.3781250 2.4000n 1.3781250 2.4500n 1.3783750 4.9000n 1.3783750 4.9500n 1.3778750)
Vvlp1 vlp1 0 pwl(0 1.5468750 2.4000n 1.5468750 2.4500n 1.5466250 4.9000n 1.5466250 4.9500n 1.5471250)
Vvln1 vln1 0 pwl(0 1.6031250 2.4000n 1.6031250 2.4500n 1.6033750 4.9000n 1.6033750 4.9500n 1.6028750)
X1 vdd 0 clk phic vup1 vun1 vlp1 vln1 outp1 outn1
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q1
Cp1 outp1 0 10f
Cn1 outn1 0 10f
Vvup2 vup2 0 pwl(0 1.7437500 2.4000n 1.7437500 2.4500n 1.7435000 4.9000n 1.7435000 4.9500n 1.7440000)
Vvun2 vun2 0 pwl(0 1.4062500 2.4000n 1.4062500 2.4500n 1.4065000 4.9000n 1.4065000 4.9500n 1.4060000)
Vvlp2 vlp2 0 pwl(0 1.5187500 2.4000n 1.5187500 2.4500n 1.5185000 4.9000n 1.5185000 4.9500n 1.5190000)
Vvln2 vln2 0 pwl(0 1.6312500 2.4000n 1.6312500 2.4500n 1.6315000 4.9000n 1.6315000 4.9500n 1.6310000)
X2 vdd 0 clk phic vup2 vun2 vlp2 vln2 outp2 outn2
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q2
Cp2 outp2 0 10f
Cn2 outn2 0 10f
Vvup3 vup3 0 pwl(0 1.7156250 2.4000n 1.7156250 2.4500n 1.7153750 4.9000n 1.7153750 4.9500n 1.7158750)
Vvun3 vun3 0 pwl(0 1.4343750 2.4000n 1.4343750 2.4500n 1.4346250 4.9000n 1.4346250 4.9500n 1.4341250)
Vvlp3 vlp3 0 pwl(0 1.4906250 2.4000n 1.4906250 2.4500n 1.4903750 4.9000n 1.4903750 4.9500n 1.4908750)
Vvln3 vln3 0 pwl(0 1.6593750 2.4000n 1.6593750 2.4500n 1.6596250 4.9000n 1.6596250 4.9500n 1.6591250)
X3 vdd 0 clk phic vup3 vun3 vlp3 vln3 outp3 outn3
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q3
Cp3 outp3 0 10f
Cn3 outn3 0 10f
Vvup4 vup4 0 pwl(0 1.6875000 2.4000n 1.6875000 2.4500n 1.6872500 4.9000n 1.6872500 4.9500n 1.6877500)
Vvun4 vun4 0 pwl(0 1.4625000 2.4000n 1.4625000 2.4500n 1.4627500 4.9000n 1.4627500 4.9500n 1.4622500)
Vvlp4 vlp4 0 pwl(0 1.4625000 2.4000n 1.4625000 2.4500n 1.4622500 4.9000n 1.4622500 4.9500n 1.4627500)
Vvln4 vln4 0 pwl(0 1.6875000 2.4000n 1.6875000 2.4500n 1.6877500 4.9000n 1.6877500 4.9500n 1.6872500)
X4 vdd 0 clk phic vup4 vun4 vlp4 vln4 outp4 outn4
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q4
Cp4 outp4 0 10f
Cn4 outn4 0 10f
Vvup5 vup5 0 pwl(0 1.6593750 2.4000n 1.6593750 2.4500n 1.6591250 4.9000n 1.6591250 4.9500n 1.6596250)
Vvun5 vun5 0 pwl(0 1.4906250 2.4000n 1.4906250 2.4500n 1.4908750 4.9000n 1.4908750 4.9500n 1.4903750)
Vvlp5 vlp5 0 pwl(0 1.4343750 2.4000n 1.4343750 2.4500n 1.4341250 4.9000n 1.4341250 4.9500n 1.4346250)
Vvln5 vln5 0 pwl(0 1.7156250 2.4000n 1.7156250 2.4500n 1.7158750 4.9000n 1.7158750 4.9500n 1.7153750)
X5 vdd 0 clk phic vup5 vun5 vlp5 vln5 outp5 outn5
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q5
Cp5 outp5 0 10f
Cn5 outn5 0 10f
Vvup6 vup6 0 pwl(0 1.6312500 2.4000n 1.6312500 2.4500n 1.6310000 4.9000n 1.6310000 4.9500n 1.6315000)
Vvun6 vun6 0 pwl(0 1.5187500 2.4000n 1.5187500 2.4500n 1.5190000 4.9000n 1.5190000 4.9500n 1.5185000)
Vvlp6 vlp6 0 pwl(0 1.4062500 2.4000n 1.4062500 2.4500n 1.4060000 4.9000n 1.4060000 4.9500n 1.4065000)
Vvln6 vln6 0 pwl(0 1.7437500 2.4000n 1.7437500 2.4500n 1.7440000 4.9000n 1.7440000 4.9500n 1.7435000)
X6 vdd 0 clk phic vup6 vun6 vlp6 vln6 outp6 outn6
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q6
Cp6 outp6 0 10f
Cn6 outn6 0 10f
Vvup7 vup7 0 pwl(0 1.6031250 2.4000n 1.6031250 2.4500n 1.6028750 4.9000n 1.6028750 4.9500n 1.6033750)
Vvun7 vun7 0 pwl(0 1.5468750 2.4000n 1.5468750 2.4500n 1.5471250 4.9000n 1.5471250 4.9500n 1.5466250)
Vvlp7 vlp7 0 pwl(0 1.3781250 2.4000n 1.3781250 2.4500n 1.3778750 4.9000n 1.3778750 4.9500n 1.3783750)
Vvln7 vln7 0 pwl(0 1.7718750 2.4000n 1.7718750 2.4500n 1.7721250 4.9000n 1.7721250 4.9500n 1.7716250)
X7 vdd 0 clk phic vup7 vun7 vlp7 vln7 outp7 outn7
+ tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp tp
+ tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn tn kt_comparator_q7
Cp7 outp7 0 10f
Cn7 outn7 0 10f
.control
set num_threads=1
option klu
option trtol=1
tran 20p 8.100n
let cm1 = v(x1.op) + v(x1.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts1_1 when cm1=$&level fall=1 td=3.0n
let diff1 = v(x1.op) - v(x1.on)
meas tran d1_1 find diff1 at=$&ts1_1
let cm1 = v(x1.op) + v(x1.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts1_2 when cm1=$&level fall=1 td=5.5n
let diff1 = v(x1.op) - v(x1.on)
meas tran d1_2 find diff1 at=$&ts1_2
let cm2 = v(x2.op) + v(x2.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts2_1 when cm2=$&level fall=1 td=3.0n
let diff2 = v(x2.op) - v(x2.on)
meas tran d2_1 find diff2 at=$&ts2_1
let cm2 = v(x2.op) + v(x2.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts2_2 when cm2=$&level fall=1 td=5.5n
let diff2 = v(x2.op) - v(x2.on)
meas tran d2_2 find diff2 at=$&ts2_2
let cm3 = v(x3.op) + v(x3.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts3_1 when cm3=$&level fall=1 td=3.0n
let diff3 = v(x3.op) - v(x3.on)
meas tran d3_1 find diff3 at=$&ts3_1
let cm3 = v(x3.op) + v(x3.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts3_2 when cm3=$&level fall=1 td=5.5n
let diff3 = v(x3.op) - v(x3.on)
meas tran d3_2 find diff3 at=$&ts3_2
let cm4 = v(x4.op) + v(x4.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts4_1 when cm4=$&level fall=1 td=3.0n
let diff4 = v(x4.op) - v(x4.on)
meas tran d4_1 find diff4 at=$&ts4_1
let cm4 = v(x4.op) + v(x4.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts4_2 when cm4=$&level fall=1 td=5.5n
let diff4 = v(x4.op) - v(x4.on)
meas tran d4_2 find diff4 at=$&ts4_2
let cm5 = v(x5.op) + v(x5.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts5_1 when cm5=$&level fall=1 td=3.0n
let diff5 = v(x5.op) - v(x5.on)
meas tran d5_1 find diff5 at=$&ts5_1
let cm5 = v(x5.op) + v(x5.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts5_2 when cm5=$&level fall=1 td=5.5n
let diff5 = v(x5.op) - v(x5.on)
meas tran d5_2 find diff5 at=$&ts5_2
let cm6 = v(x6.op) + v(x6.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts6_1 when cm6=$&level fall=1 td=3.0n
let diff6 = v(x6.op) - v(x6.on)
meas tran d6_1 find diff6 at=$&ts6_1
let cm6 = v(x6.op) + v(x6.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts6_2 when cm6=$&level fall=1 td=5.5n
let diff6 = v(x6.op) - v(x6.on)
meas tran d6_2 find diff6 at=$&ts6_2
let cm7 = v(x7.op) + v(x7.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts7_1 when cm7=$&level fall=1 td=3.0n
let diff7 = v(x7.op) - v(x7.on)
meas tran d7_1 find diff7 at=$&ts7_1
let cm7 = v(x7.op) + v(x7.on)
let level = 2 * (v(vdd)[0] - 0.3)
meas tran ts7_2 when cm7=$&level fall=1 td=5.5n
let diff7 = v(x7.op) - v(x7.on)
meas tran d7_2 find diff7 at=$&ts7_2
echo "simulated_ns = 8.100"
.endc
.end
