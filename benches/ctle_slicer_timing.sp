Enatrim ctle with four slicers and their dacs, cpu time per unit interval
.param amp = 0.05 cm = 0.8

vdd vdd 0 {vdd}

* bias with its 100 uA source and 1 Mohm
ibias 0 ibias 100u
rbias ibias 0 1meg
xbias ibias nbias_ctle nbias_dac vdd 0 bias

* 64 bits of prbs7 at 800 ps, 50 ohm a side, 100 mV differential peak open circuit
vdatap datap cmsrc pwl(
+ 0 {amp} 5567p {amp} 5634p {-amp} 10367p {-amp} 10434p {amp} 11167p {amp} 11234p {-amp}
+ 15167p {-amp} 15234p {amp} 16767p {amp} 16834p {-amp} 19967p {-amp} 20034p {amp}
+ 20767p {amp} 20834p {-amp} 21567p {-amp} 21634p {amp} 22367p {amp} 22434p {-amp}
+ 24767p {-amp} 24834p {amp} 27967p {amp} 28034p {-amp} 29567p {-amp} 29634p {amp}
+ 30367p {amp} 30434p {-amp} 32767p {-amp} 32834p {amp} 33567p {amp} 33634p {-amp}
+ 34367p {-amp} 34434p {amp} 35967p {amp} 36034p {-amp} 37567p {-amp} 37634p {amp}
+ 39967p {amp} 40034p {-amp} 40767p {-amp} 40834p {amp} 41567p {amp} 41634p {-amp}
+ 42367p {-amp} 42434p {amp} 43167p {amp} 43234p {-amp} 44767p {-amp} 44834p {amp}
+ 48767p {amp} 48834p {-amp} 49567p {-amp} 49634p {amp} 50367p {amp} 50434p {-amp})
vdatan datan cmsrc pwl(
+ 0 {-amp} 5567p {-amp} 5634p {amp} 10367p {amp} 10434p {-amp} 11167p {-amp} 11234p {amp}
+ 15167p {amp} 15234p {-amp} 16767p {-amp} 16834p {amp} 19967p {amp} 20034p {-amp}
+ 20767p {-amp} 20834p {amp} 21567p {amp} 21634p {-amp} 22367p {-amp} 22434p {amp}
+ 24767p {amp} 24834p {-amp} 27967p {-amp} 28034p {amp} 29567p {amp} 29634p {-amp}
+ 30367p {-amp} 30434p {amp} 32767p {amp} 32834p {-amp} 33567p {-amp} 33634p {amp}
+ 34367p {amp} 34434p {-amp} 35967p {-amp} 36034p {amp} 37567p {amp} 37634p {-amp}
+ 39967p {-amp} 40034p {amp} 40767p {amp} 40834p {-amp} 41567p {-amp} 41634p {amp}
+ 42367p {amp} 42434p {-amp} 43167p {-amp} 43234p {amp} 44767p {amp} 44834p {-amp}
+ 48767p {-amp} 48834p {amp} 49567p {amp} 49634p {-amp} 50367p {-amp} 50434p {amp})
vcm cmsrc 0 {cm}
rsrcp datap inp 50
rsrcn datan inn 50

xctle inp inn outp outn 0 vdd nbias_ctle vdd 0 ctle
cwirep outp 0 16f
cwiren outn 0 16f

* even and odd slicer clocks, 50 ps edges
vclke clkesrc 0 pulse(0 {vdd} 0.375n 50p 50p 750p 1.6n)
vclko clkosrc 0 pulse({vdd} 0 0.375n 50p 50p 750p 1.6n)
rclke clkesrc clke 200
rclko clkosrc clko 200

* threshold code 8 on every threshold dac, trim at zero
vhigh high 0 {vdd}

* dfemux input, pd clock input and wire on each output
.subckt rzload in vdd vss
xmuxn muxn in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmuxp muxp in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpdn pdck in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpdp pdck in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
cwire in vss 5f
.ends

.subckt slicer_plus inp inn clk code3 nbias op on vdd vss
xslicer inp inn clk op on thp thn trp trn vdd vss slicer
xthdac vss vss vss code3 vss vss clk nbias thn thp vdd vss thdac
xtrimdac vss vss vss vss vss vss vss clk nbias trp trn vdd vss trimdac
xloadp op vdd vss rzload
xloadn on vdd vss rzload
.ends

.subckt slicer_minus inp inn clk code3 nbias op on vdd vss
xslicer inp inn clk op on thp thn trp trn vdd vss slicer
xthdac vss vss vss code3 vss vss clk nbias thp thn vdd vss thdac
xtrimdac vss vss vss vss vss vss vss clk nbias trp trn vdd vss trimdac
xloadp op vdd vss rzload
xloadn on vdd vss rzload
.ends

xeven_plus outp outn clke high nbias_dac opep onep vdd 0 slicer_plus
xeven_minus outp outn clke high nbias_dac opem onem vdd 0 slicer_minus
xodd_plus outp outn clko high nbias_dac opop onop vdd 0 slicer_plus
xodd_minus outp outn clko high nbias_dac opom onom vdd 0 slicer_minus

.control
save v(outp) v(outn) v(opep) v(onep) v(opem) v(onem) v(opop) v(onop) v(opom) v(onom)
tran 5p 52n
rusage all

* rising edges of every output, so that each slicer shows one decision a clock
let points = length(time)
let average_step_ps = 52e3/points
let half = 0.6
foreach out opep onep opem onem opop onop opom onom
  let high = v($out) gt half
  let edges = high[1,points-1] - high[0,points-2]
  let rises_$out = mean(edges gt 0)*(points-1)
  print rises_$out
end
print points average_step_ps
.endc
.end
