* Switched bank capacitance at 2.4 GHz for every code

* Each code has its own bank, so one AC run measures all sixteen.
* TP and TN sit at VDD through 10 MOhm, and each bit is tied to VDD or ground through 1 kOhm.

Vsup vdd 0 {vdd}

* code 0
Xbank0 tp0 tn0 b0_0 b1_0 b2_0 b3_0 vdd 0 cap_bank
Vac0 tp0 tn0 dc 0 ac 1
Rtp0 vdd tp0 10meg
Rtn0 vdd tn0 10meg
Rb0_0 b0_0 0 1k
Rb1_0 b1_0 0 1k
Rb2_0 b2_0 0 1k
Rb3_0 b3_0 0 1k

* code 1
Xbank1 tp1 tn1 b0_1 b1_1 b2_1 b3_1 vdd 0 cap_bank
Vac1 tp1 tn1 dc 0 ac 1
Rtp1 vdd tp1 10meg
Rtn1 vdd tn1 10meg
Rb0_1 b0_1 vdd 1k
Rb1_1 b1_1 0 1k
Rb2_1 b2_1 0 1k
Rb3_1 b3_1 0 1k

* code 2
Xbank2 tp2 tn2 b0_2 b1_2 b2_2 b3_2 vdd 0 cap_bank
Vac2 tp2 tn2 dc 0 ac 1
Rtp2 vdd tp2 10meg
Rtn2 vdd tn2 10meg
Rb0_2 b0_2 0 1k
Rb1_2 b1_2 vdd 1k
Rb2_2 b2_2 0 1k
Rb3_2 b3_2 0 1k

* code 3
Xbank3 tp3 tn3 b0_3 b1_3 b2_3 b3_3 vdd 0 cap_bank
Vac3 tp3 tn3 dc 0 ac 1
Rtp3 vdd tp3 10meg
Rtn3 vdd tn3 10meg
Rb0_3 b0_3 vdd 1k
Rb1_3 b1_3 vdd 1k
Rb2_3 b2_3 0 1k
Rb3_3 b3_3 0 1k

* code 4
Xbank4 tp4 tn4 b0_4 b1_4 b2_4 b3_4 vdd 0 cap_bank
Vac4 tp4 tn4 dc 0 ac 1
Rtp4 vdd tp4 10meg
Rtn4 vdd tn4 10meg
Rb0_4 b0_4 0 1k
Rb1_4 b1_4 0 1k
Rb2_4 b2_4 vdd 1k
Rb3_4 b3_4 0 1k

* code 5
Xbank5 tp5 tn5 b0_5 b1_5 b2_5 b3_5 vdd 0 cap_bank
Vac5 tp5 tn5 dc 0 ac 1
Rtp5 vdd tp5 10meg
Rtn5 vdd tn5 10meg
Rb0_5 b0_5 vdd 1k
Rb1_5 b1_5 0 1k
Rb2_5 b2_5 vdd 1k
Rb3_5 b3_5 0 1k

* code 6
Xbank6 tp6 tn6 b0_6 b1_6 b2_6 b3_6 vdd 0 cap_bank
Vac6 tp6 tn6 dc 0 ac 1
Rtp6 vdd tp6 10meg
Rtn6 vdd tn6 10meg
Rb0_6 b0_6 0 1k
Rb1_6 b1_6 vdd 1k
Rb2_6 b2_6 vdd 1k
Rb3_6 b3_6 0 1k

* code 7
Xbank7 tp7 tn7 b0_7 b1_7 b2_7 b3_7 vdd 0 cap_bank
Vac7 tp7 tn7 dc 0 ac 1
Rtp7 vdd tp7 10meg
Rtn7 vdd tn7 10meg
Rb0_7 b0_7 vdd 1k
Rb1_7 b1_7 vdd 1k
Rb2_7 b2_7 vdd 1k
Rb3_7 b3_7 0 1k

* code 8
Xbank8 tp8 tn8 b0_8 b1_8 b2_8 b3_8 vdd 0 cap_bank
Vac8 tp8 tn8 dc 0 ac 1
Rtp8 vdd tp8 10meg
Rtn8 vdd tn8 10meg
Rb0_8 b0_8 0 1k
Rb1_8 b1_8 0 1k
Rb2_8 b2_8 0 1k
Rb3_8 b3_8 vdd 1k

* code 9
Xbank9 tp9 tn9 b0_9 b1_9 b2_9 b3_9 vdd 0 cap_bank
Vac9 tp9 tn9 dc 0 ac 1
Rtp9 vdd tp9 10meg
Rtn9 vdd tn9 10meg
Rb0_9 b0_9 vdd 1k
Rb1_9 b1_9 0 1k
Rb2_9 b2_9 0 1k
Rb3_9 b3_9 vdd 1k

* code 10
Xbank10 tp10 tn10 b0_10 b1_10 b2_10 b3_10 vdd 0 cap_bank
Vac10 tp10 tn10 dc 0 ac 1
Rtp10 vdd tp10 10meg
Rtn10 vdd tn10 10meg
Rb0_10 b0_10 0 1k
Rb1_10 b1_10 vdd 1k
Rb2_10 b2_10 0 1k
Rb3_10 b3_10 vdd 1k

* code 11
Xbank11 tp11 tn11 b0_11 b1_11 b2_11 b3_11 vdd 0 cap_bank
Vac11 tp11 tn11 dc 0 ac 1
Rtp11 vdd tp11 10meg
Rtn11 vdd tn11 10meg
Rb0_11 b0_11 vdd 1k
Rb1_11 b1_11 vdd 1k
Rb2_11 b2_11 0 1k
Rb3_11 b3_11 vdd 1k

* code 12
Xbank12 tp12 tn12 b0_12 b1_12 b2_12 b3_12 vdd 0 cap_bank
Vac12 tp12 tn12 dc 0 ac 1
Rtp12 vdd tp12 10meg
Rtn12 vdd tn12 10meg
Rb0_12 b0_12 0 1k
Rb1_12 b1_12 0 1k
Rb2_12 b2_12 vdd 1k
Rb3_12 b3_12 vdd 1k

* code 13
Xbank13 tp13 tn13 b0_13 b1_13 b2_13 b3_13 vdd 0 cap_bank
Vac13 tp13 tn13 dc 0 ac 1
Rtp13 vdd tp13 10meg
Rtn13 vdd tn13 10meg
Rb0_13 b0_13 vdd 1k
Rb1_13 b1_13 0 1k
Rb2_13 b2_13 vdd 1k
Rb3_13 b3_13 vdd 1k

* code 14
Xbank14 tp14 tn14 b0_14 b1_14 b2_14 b3_14 vdd 0 cap_bank
Vac14 tp14 tn14 dc 0 ac 1
Rtp14 vdd tp14 10meg
Rtn14 vdd tn14 10meg
Rb0_14 b0_14 0 1k
Rb1_14 b1_14 vdd 1k
Rb2_14 b2_14 vdd 1k
Rb3_14 b3_14 vdd 1k

* code 15
Xbank15 tp15 tn15 b0_15 b1_15 b2_15 b3_15 vdd 0 cap_bank
Vac15 tp15 tn15 dc 0 ac 1
Rtp15 vdd tp15 10meg
Rtn15 vdd tn15 10meg
Rb0_15 b0_15 vdd 1k
Rb1_15 b1_15 vdd 1k
Rb2_15 b2_15 vdd 1k
Rb3_15 b3_15 vdd 1k

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9

* capacitance and Q of each code
let omega = 2*pi*2.4e9
let cap = vector(16)
let quality = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let admittance = -i(vac$code)
  let cap[$code] = imag(admittance)/omega
  let quality[$code] = imag(admittance)/real(admittance)
  let cap_code = cap[$code]*1e15
  let q_code = quality[$code]
  echo code = $code
  echo cap_ff = $&cap_code
  echo q_code = $&q_code
end

* largest step error against the mean step
let steps = cap[1,15] - cap[0,14]
let lsb = (cap[15] - cap[0])/15
let dnl = abs(steps - lsb)/lsb
let dnl_lsb = vecmax(dnl)
let q = vecmin(quality)
let lsb_ff = lsb*1e15
echo lsb_ff = $&lsb_ff
echo dnl_lsb = $&dnl_lsb
echo q = $&q
.endc

.end
