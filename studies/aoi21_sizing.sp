* aoi21 sizing at the balance bench's 1 ns ramp and fanout 4, schematic, tt 3.3 V 25 C.
* make study-aoi21-sizing runs it with the kit's models in front.
.temp 25
.options savecurrents=0

.param wna1=0.61 wna2=0.61 wnb1=0.42 wpa1=1.81 wpa2=1.81 wpb1=1.81

* A1 is the top of the nmos stack, next to Y, and A2 the bottom
.subckt aoi21 A1 A2 B1 Y VDD VSS
xna1 Y A1 n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={wna1} l=0.5
xna2 n1 A2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wna2} l=0.5
xnb1 Y B1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnb1} l=0.5
xpa1 p1 A1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpa1} l=0.5
xpa2 p1 A2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpa2} l=0.5
xpb1 Y B1 p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w={wpb1} l=0.5
.ends

vdd vdd 0 3.3
vramp ramp 0 pulse(0 3.3 1n 1n 1n 9n 20n)

* each case drives four copies of the switching pin in the same side state
xa1 ramp vdd 0 ya1 vdd 0 aoi21
xa1l1 ya1 vdd 0 za1_1 vdd 0 aoi21
xa1l2 ya1 vdd 0 za1_2 vdd 0 aoi21
xa1l3 ya1 vdd 0 za1_3 vdd 0 aoi21
xa1l4 ya1 vdd 0 za1_4 vdd 0 aoi21
xa2 vdd ramp 0 ya2 vdd 0 aoi21
xa2l1 vdd ya2 0 za2_1 vdd 0 aoi21
xa2l2 vdd ya2 0 za2_2 vdd 0 aoi21
xa2l3 vdd ya2 0 za2_3 vdd 0 aoi21
xa2l4 vdd ya2 0 za2_4 vdd 0 aoi21
xb00 0 0 ramp yb00 vdd 0 aoi21
xb00l1 0 0 yb00 zb00_1 vdd 0 aoi21
xb00l2 0 0 yb00 zb00_2 vdd 0 aoi21
xb00l3 0 0 yb00 zb00_3 vdd 0 aoi21
xb00l4 0 0 yb00 zb00_4 vdd 0 aoi21
xb10 vdd 0 ramp yb10 vdd 0 aoi21
xb10l1 vdd 0 yb10 zb10_1 vdd 0 aoi21
xb10l2 vdd 0 yb10 zb10_2 vdd 0 aoi21
xb10l3 vdd 0 yb10 zb10_3 vdd 0 aoi21
xb10l4 vdd 0 yb10 zb10_4 vdd 0 aoi21
xb01 0 vdd ramp yb01 vdd 0 aoi21
xb01l1 0 vdd yb01 zb01_1 vdd 0 aoi21
xb01l2 0 vdd yb01 zb01_2 vdd 0 aoi21
xb01l3 0 vdd yb01 zb01_3 vdd 0 aoi21
xb01l4 0 vdd yb01 zb01_4 vdd 0 aoi21

.control
set noaskquit
set num_threads=1
foreach variant 1 2 3
  if $variant = 1
    set name = band
  end
  if $variant = 2
    set name = folded
    alterparam wna1 = 1.00
    alterparam wna2 = 1.00
    alterparam wnb1 = 0.50
    alterparam wpa1 = 3.60
    alterparam wpa2 = 3.60
    alterparam wpb1 = 2.40
  end
  if $variant = 3
    set name = perinput
    alterparam wna1 = 1.10
    alterparam wna2 = 1.00
    alterparam wnb1 = 0.54
    alterparam wpa1 = 3.60
    alterparam wpa2 = 3.81
    alterparam wpb1 = 2.40
  end
  reset
  tran 5p 14n
  foreach case a1 a2 b00 b10 b01
    meas tran tphl trig v(ramp) val=1.65 rise=1 targ v(y$case) val=1.65 fall=1
    meas tran tplh trig v(ramp) val=1.65 fall=1 targ v(y$case) val=1.65 rise=1
    let pct = 200 * abs(tplh - tphl) / (tplh + tphl)
    echo "variant $name case $case pct = $&pct"
  end
end
quit
.endc
.end
