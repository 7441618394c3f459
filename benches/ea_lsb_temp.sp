ea_lsb_temp: the trim step of error_amp at -40, 27 and 125 C, for the model
* Two copies of the ea_dac bench, at codes 0 and 63, each held by its own DC loop (eo near 2.3 V);
* the step is the difference of their offsets over 63.
.include $ROOT/design/error_amp.spice
vs vdd 0 {vdd}
rs vdd vdd33 1
vcal calh 0 0
veq eq 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vp inp 0 0.34
* code 0
bt0 ib_tail0 0 i = 1u * (273.15 + temper) / 300.15
bs0 ib_s20 0 i = 1u * (273.15 + temper) / 300.15
iz0 iz_dac0 0 1u
xea0 vdd33 0 inp inn0 eo0 calh eq lo lo lo lo lo lo ib_tail0 ib_s20 iz_dac0 error_amp
efb0 inn0 0 eo0 0 0.147
* code 63
bt1 ib_tail1 0 i = 1u * (273.15 + temper) / 300.15
bs1 ib_s21 0 i = 1u * (273.15 + temper) / 300.15
iz1 iz_dac1 0 1u
xea1 vdd33 0 inp inn1 eo1 calh eq hi hi hi hi hi hi ib_tail1 ib_s21 iz_dac1 error_amp
efb1 inn1 0 eo1 0 0.147
.save v(inn0) v(inn1) v(eo0) v(eo1)
.control
set num_threads=1
option temp=-40
op
let lsb = (v(inn1) - v(inn0)) * 1000 / 63
echo "lsb_cold_mv = $&lsb"
option temp=27
op
let lsb = (v(inn1) - v(inn0)) * 1000 / 63
echo "lsb_room_mv = $&lsb"
option temp=125
op
let lsb = (v(inn1) - v(inn0)) * 1000 / 63
echo "lsb_hot_mv = $&lsb"
.endc
.end
