* Production trim pick, run inside a deck's control block before its measurements

* keep the deck's own settings
set keep_vdd = $&corner_vdd
set keep_tsel = $&corner_tsel
set keep_atb_hold = $&corner_atb_hold

* read IB_TEST at 27 C and 1.8 V with ATB held at 0.9 V
alterparam vdd = 1.8
alterparam tsel_bit = 0
alterparam atb_hold = 1
alterparam trim_bit2 = 0
alterparam trim_bit1 = 0
alterparam trim_bit0 = 0
reset
option temp=27
tran 1n 300n
meas tran reading_amps avg i(vatb) from=200n to=300n
let reading_ua = reading_amps*1e6

* table lookup
let code = trim_code_1
if reading_ua >= trim_edge_1
  let code = trim_code_2
end
if reading_ua >= trim_edge_2
  let code = trim_code_3
end
if reading_ua >= trim_edge_3
  let code = trim_code_4
end
if reading_ua >= trim_edge_4
  let code = trim_code_5
end
if reading_ua >= trim_edge_5
  let code = trim_code_6
end
if reading_ua >= trim_edge_6
  let code = trim_code_7
end
if reading_ua >= trim_edge_7
  let code = trim_code_8
end
if forced_code < 9
  let code = forced_code
end

* two's complement bits
let code_unsigned = code
if code < 0
  let code_unsigned = code + 8
end
let bit2 = floor(code_unsigned/4)
let bit1 = floor((code_unsigned - 4*bit2)/2)
let bit0 = code_unsigned - 4*bit2 - 2*bit1
set picked_code = $&code
set picked_reading = $&reading_ua

* back to the corner with the picked code
alterparam vdd = $keep_vdd
alterparam tsel_bit = $keep_tsel
alterparam atb_hold = $keep_atb_hold
alterparam trim_bit2 = $&bit2
alterparam trim_bit1 = $&bit1
alterparam trim_bit0 = $&bit0
reset
