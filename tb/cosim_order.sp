* Counter cosimulation pin order

* Inputs in the order of the top level's d_cosim instance
VCLK clk 0 PULSE(0 1.8 4.5u 1n 1n 0.5u 1u)
VRST rst_n 0 0
VEN en 0 PWL(0 0 4u 0 4.001u 1.8)
VLEN0 len0 0 PWL(0 0 1u 0 1.001u 1.8 2u 1.8 2.001u 0)
VLEN2 len2 0 PWL(0 0 1u 0 1.001u 1.8 2u 1.8 2.001u 0)
VZERO zero 0 0

ain [clk rst_n en zero zero zero zero zero zero zero len2 zero len0]
+ [dclk drst_n den dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0] order_in
.model order_in adc_bridge in_low=0.9 in_high=0.9

acount [dclk drst_n den dlen9 dlen8 dlen7 dlen6 dlen5 dlen4 dlen3 dlen2 dlen1 dlen0]
+ [dout0 dout1 dout2] order_counter
.model order_counter d_cosim simulation="build/cosim/counter_cosim.so"

aout [dout0 dout1 dout2] [out0 out1 out2] order_out
.model order_out dac_bridge out_low=0 out_high=1

.control
set num_threads=1
tran 10n 7u

* Expected (out0, out1, out2) if they are (hold, pump_clk, discharge):
* len 0 and en low with clk low (1 0 1), len 5 under reset (0 0 1),
* len 0 with en synchronised and clk high (1 1 0)
let times = vector(3)
let times[0] = 0.5u
let times[1] = 1.5u
let times[2] = 6.75u
let expected = vector(9)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 0
let expected[5] = 1
let expected[6] = 1
let expected[7] = 1
let expected[8] = 0

let failures = 0
let sample = 0
while sample < 3
  let moment = times[sample]
  meas tran level0 find v(out0) at=$&moment
  meas tran level1 find v(out1) at=$&moment
  meas tran level2 find v(out2) at=$&moment
  let row = 3 * sample
  echo sample at $&moment s: out0 $&level0 out1 $&level1 out2 $&level2
  if abs(level0 - expected[row]) > 0.1
    let failures = failures + 1
  end
  if abs(level1 - expected[row + 1]) > 0.1
    let failures = failures + 1
  end
  if abs(level2 - expected[row + 2]) > 0.1
    let failures = failures + 1
  end
  let sample = sample + 1
end
echo cosim_order_failures = $&failures
quit
.endc

.end
