deser_word: clkdiv and deser, eight known words after a synchronous start

.param p=1.6n edge=50p
.param tclk=0.4n de=0.37n do=0.665n
.param te={tclk+de} to={tclk+p/2+do}

* supplies
vdd vdd 0 {vdd}
vstim vstim 0 {vdd}

* clock pair from a buffer of about 200 ohm
vclki clki_src 0 pulse(0 {vdd} {tclk} {edge} {edge} {p/2-edge} {p})
vclkib clkib_src 0 pulse({vdd} 0 {tclk} {edge} {edge} {p/2-edge} {p})
rclki clki_src clk_i 200
rclkib clkib_src clk_ib 200
cclki clk_i 0 10f
cclkib clk_ib 0 10f

* start released between clk_i edges 5 and 6
vrst rst_src 0 pwl(0 {vdd} 9.2n {vdd} {9.2n+edge} 0)
rrst rst_src rst 1k

* dfe latch outputs, d_even 0.4 ns after clk_i and d_odd 0.7 ns after clk_ib
* even bits 101 1101 0010 1100 0011 1111 0000 1010 0101 01
vpe pe 0 pwl(
+ 0 0 {te+1*p} 0 {te+1*p+edge} {vdd} {te+2*p} {vdd} {te+2*p+edge} 0
+ {te+5*p} 0 {te+5*p+edge} {vdd} {te+6*p} {vdd} {te+6*p+edge} 0 {te+7*p} 0 {te+7*p+edge} {vdd}
+ {te+9*p} {vdd} {te+9*p+edge} 0 {te+10*p} 0 {te+10*p+edge} {vdd} {te+11*p} {vdd} {te+11*p+edge} 0
+ {te+13*p} 0 {te+13*p+edge} {vdd} {te+17*p} {vdd} {te+17*p+edge} 0 {te+23*p} 0 {te+23*p+edge} {vdd}
+ {te+27*p} {vdd} {te+27*p+edge} 0 {te+28*p} 0 {te+28*p+edge} {vdd} {te+29*p} {vdd} {te+29*p+edge} 0
+ {te+30*p} 0 {te+30*p+edge} {vdd} {te+32*p} {vdd} {te+32*p+edge} 0 {te+33*p} 0 {te+33*p+edge} {vdd}
+ {te+34*p} {vdd} {te+34*p+edge} 0 {te+35*p} 0 {te+35*p+edge} {vdd} {te+36*p} {vdd} {te+36*p+edge} 0)
* odd bits 011 0100 1011 1001 0110 0000 1111 1010 0101 10
vpo po 0 pwl(
+ 0 {vdd} {to+1*p} {vdd} {to+1*p+edge} 0 {to+3*p} 0 {to+3*p+edge} {vdd}
+ {to+4*p} {vdd} {to+4*p+edge} 0 {to+5*p} 0 {to+5*p+edge} {vdd} {to+7*p} {vdd} {to+7*p+edge} 0
+ {to+8*p} 0 {to+8*p+edge} {vdd} {to+9*p} {vdd} {to+9*p+edge} 0 {to+12*p} 0 {to+12*p+edge} {vdd}
+ {to+14*p} {vdd} {to+14*p+edge} 0 {to+15*p} 0 {to+15*p+edge} {vdd} {to+16*p} {vdd} {to+16*p+edge} 0
+ {to+18*p} 0 {to+18*p+edge} {vdd} {to+23*p} {vdd} {to+23*p+edge} 0 {to+28*p} 0 {to+28*p+edge} {vdd}
+ {to+29*p} {vdd} {to+29*p+edge} 0 {to+30*p} 0 {to+30*p+edge} {vdd} {to+32*p} {vdd} {to+32*p+edge} 0
+ {to+33*p} 0 {to+33*p+edge} {vdd} {to+34*p} {vdd} {to+34*p+edge} 0 {to+36*p} 0 {to+36*p+edge} {vdd})
rpe pe pe_in 100
rpo po po_in 100
xmpe d_even pe_in vstim vstim sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmne d_even pe_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xmpo d_odd po_in vstim vstim sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmno d_odd po_in 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
cde d_even 0 5f
cdo d_odd 0 5f

* blocks under test
xdiv clk_i rst wclk vdd 0 clkdiv
xdes d_even d_odd clk_i clk_ib wclk word0 word1 word2 word3 word4 word5 word6 word7 vdd 0 deser

* wire and logic clock pin on wclk
cwclk wclk 0 20f
xmpw wclk_logic wclk vstim vstim sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmnw wclk_logic wclk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* wire and a logic input on every word bit
cw0 word0 0 10f
cw1 word1 0 10f
cw2 word2 0 10f
cw3 word3 0 10f
cw4 word4 0 10f
cw5 word5 0 10f
cw6 word6 0 10f
cw7 word7 0 10f
xmp0 lw0 word0 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn0 lw0 word0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp1 lw1 word1 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn1 lw1 word1 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp2 lw2 word2 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn2 lw2 word2 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp3 lw3 word3 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn3 lw3 word3 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp4 lw4 word4 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn4 lw4 word4 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp5 lw5 word5 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn5 lw5 word5 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp6 lw6 word6 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn6 lw6 word6 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp7 lw7 word7 vstim vstim sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xmn7 lw7 word7 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
tran 10p 62n
let period = 1.6e-9
let wperiod = 4*period
let vdd_level = mean(v(vdd))
let half = vdd_level/2

* words as sent, word0 first
compose expect values 1 0 1 1 0 0 1 0 0 1 0 0 1 1 0 1 1 1 1 0 0 0 0 1 0 0 0 1 1 1 1 0 1 0 1 0 1 0 1 0 0 1 0 1 0 1 0 1 1 1 0 0 1 1 0 0 0 0 1 1 0 0 1 1
let sent = length(expect)
if sent <> 64
  echo "deser_word: expected words garbled"
  quit 1
end

* start
let trst = -1
let tw1 = -1
meas tran trst when v(rst)=$&half fall=1
meas tran tw1 when v(wclk)=$&half rise=1
if trst < 0 or tw1 < 0
  echo "deser_word: no rst release or no wclk edge"
  quit 1
end
let start_edges = floor((tw1 - trst)/period) + 1
echo "wclk_start_edges = $&start_edges"

* clk_i to wclk
let tck = -1
let tlo = tw1 - period/2
meas tran tck when v(clk_i)=$&half rise=1 td=$&tlo
let clk_to_wclk = tw1 - tck
echo "clk_to_wclk = $&clk_to_wclk"

* words, sampled half a word clock after their edge
let word_errors = 0
let k = 0
while k < 8
  let k1 = k + 1
  let twk = -1
  meas tran twk when v(wclk)=$&half rise=$&k1
  let drift = abs(twk - tw1 - k*wperiod)
  if twk < 0 or drift > 20e-12
    echo "deser_word: wclk edge $&k1 missing or off the period"
    let word_errors = word_errors + 8
  else
    let ts = twk + wperiod/2
    let got = vector(8)
    let j = 0
    while j < 8
      let level = -vdd_level
      meas tran level find v(word$&j) at=$&ts
      let bit = expect[8*k + j]
      let ok = 0
      if level > 0.9*vdd_level and bit = 1
        let ok = 1
      end
      if level > -0.1*vdd_level and level < 0.1*vdd_level and bit = 0
        let ok = 1
      end
      let word_errors = word_errors + 1 - ok
      let got[j] = level gt half
      let j = j + 1
    end
    echo "word $&k read $&got"
  end
  let k = k + 1
end
echo "word_errors = $&word_errors"

* wclk to word out, word0 rises with word 2 and falls with word 3, word7 rises with word 1 and falls with word 3
let tw2 = tw1 + wperiod - 100e-12
let tw3 = tw1 + 2*wperiod - 100e-12
let tw4 = tw1 + 3*wperiod - 100e-12
let d0r = -1
let d0f = -1
let d7r = -1
let d7f = -1
meas tran d0r trig v(wclk) val=$&half rise=1 td=$&tw3 targ v(word0) val=$&half rise=1 td=$&tw3
meas tran d0f trig v(wclk) val=$&half rise=1 td=$&tw4 targ v(word0) val=$&half fall=1 td=$&tw4
meas tran d7r trig v(wclk) val=$&half rise=1 td=$&tw2 targ v(word7) val=$&half rise=1 td=$&tw2
meas tran d7f trig v(wclk) val=$&half rise=1 td=$&tw4 targ v(word7) val=$&half fall=1 td=$&tw4
let delays = vector(4)
let delays[0] = d0r
let delays[1] = d0f
let delays[2] = d7r
let delays[3] = d7f
let wclk_to_word = maximum(delays)
let wclk_to_word_min = minimum(delays)
if wclk_to_word_min <= 0 or wclk_to_word > 1e-9
  echo "deser_word: a wclk to word delay was not measured"
  quit 1
end
echo "wclk_to_word = $&wclk_to_word"
echo "wclk_to_word_min = $&wclk_to_word_min"

* shift register clock to q, odd1 falls at clk_ib edge 29 and rises at edge 30
let tib29 = 0.4e-9 + period/2 + 29*period - 300e-12
let tib30 = tib29 + period
let tcq_fall = -1
let tcq_rise = -1
meas tran tcq_fall trig v(clk_ib) val=$&half rise=1 td=$&tib29 targ v(xdes.odd1) val=$&half fall=1 td=$&tib29
meas tran tcq_rise trig v(clk_ib) val=$&half rise=1 td=$&tib30 targ v(xdes.odd1) val=$&half rise=1 td=$&tib30
if tcq_fall <= 0 or tcq_rise <= 0 or tcq_fall > 0.8e-9 or tcq_rise > 0.8e-9
  echo "deser_word: shift register clock to q not measured"
  quit 1
end
let tcq_max = tcq_fall
let tcq_min = tcq_rise
if tcq_rise > tcq_fall
  let tcq_max = tcq_rise
  let tcq_min = tcq_fall
end
echo "shift_clk_to_q = $&tcq_max"

* word register sampling against the shift on clk_ib
let settled_before_wclk = period/2 + clk_to_wclk - tcq_max
let stable_after_wclk = period/2 - clk_to_wclk + tcq_min
echo "settled_before_wclk = $&settled_before_wclk"
echo "stable_after_wclk = $&stable_after_wclk"

* data timing at the block pins, even bit 27 and odd bit 28 change
let tie = 0.4e-9 + 27*period - 100e-12
let tio = 0.4e-9 + period/2 + 28*period - 100e-12
let data_even = -1
let data_odd = -1
meas tran data_even trig v(clk_i) val=$&half rise=1 td=$&tie targ v(d_even) val=$&half cross=1 td=$&tie
meas tran data_odd trig v(clk_ib) val=$&half rise=1 td=$&tio targ v(d_odd) val=$&half cross=1 td=$&tio
echo "d_even_after_clk_i = $&data_even"
echo "d_odd_after_clk_ib = $&data_odd"

* supply power over four word clocks
let tp0 = tw1 + 2*wperiod
let tp1 = tp0 + 4*wperiod
let ivdd = 1
meas tran ivdd avg i(vdd) from=$&tp0 to=$&tp1
let power = -ivdd*vdd_level
echo "power = $&power"

* clock pin load, charge drawn while each clock is high less the bench wire
let tq0 = tp0 - clk_to_wclk - 100e-12
let tq1 = tq0 + period/2
let tq2 = tq1 + period/2
let charge_i = 1
let charge_ib = 1
meas tran charge_i integ i(vclki) from=$&tq0 to=$&tq1
meas tran charge_ib integ i(vclkib) from=$&tq1 to=$&tq2
let clk_i_pin_cap = -charge_i/vdd_level - 10e-15
let clk_ib_pin_cap = -charge_ib/vdd_level - 10e-15
echo "clk_i_pin_cap = $&clk_i_pin_cap"
echo "clk_ib_pin_cap = $&clk_ib_pin_cap"
let clock_pin_power = (clk_i_pin_cap + clk_ib_pin_cap)*vdd_level*vdd_level/period
echo "clock_pin_power = $&clock_pin_power"

wrdata deser_word.txt v(clk_i) v(clk_ib) v(wclk) v(rst) v(d_even) v(d_odd) v(word0) v(word7) v(xdes.odd1) v(xdes.even4)
if word_errors > 0
  quit 1
end
.endc
.end
