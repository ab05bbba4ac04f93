MASH co-simulation quick check

.param tper=6.6667n tedge=40p tstart=2n
.csparam tper={tper}
.csparam tstart={tstart}

* Supply
vsupply vdd 0 {vdd}

* Divider clock near 150 MHz through a kit inverter
vclk clk_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2-tedge} {tper})
xclkinv clk_div clk_src vdd 0 sg13g2_inv_1
xwclk clk_div 0 cparasitic c=10f

* MASH through d_cosim
* The output vector lists p[3] first. The 400 ps delay is an estimate of the
* flop clock-to-output and the P adder.
aclk [clk_div] [clk_d] clk_bridge
.model clk_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
amash [clk_d] [p3_d p2_d p1_d p0_d] mash
.model mash d_cosim simulation="ivlng" sim_args=["$ROOT/build/mash/mash_cosim.vvp"] delay=400p
aword [p3_d p2_d p1_d p0_d] [p3_in p2_in p1_in p0_in] word_bridge
.model word_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* Word buffers
xbuf3 p3 p3_in vdd 0 sg13g2_buf_1
xbuf2 p2 p2_in vdd 0 sg13g2_buf_1
xbuf1 p1 p1_in vdd 0 sg13g2_buf_1
xbuf0 p0 p0_in vdd 0 sg13g2_buf_1

* Word wires to the MMD, each ending on a gate input
xw3 p3 0 cparasitic c=20f
xw2 p2 0 cparasitic c=20f
xw1 p1 0 cparasitic c=20f
xw0 p0 0 cparasitic c=20f
xload3 p3_load p3 vdd 0 sg13g2_inv_1
xload2 p2_load p2 vdd 0 sg13g2_inv_1
xload1 p1_load p1 vdd 0 sg13g2_inv_1
xload0 p0_load p0 vdd 0 sg13g2_inv_1
xwl3 p3_load 0 cparasitic c=2f
xwl2 p2_load 0 cparasitic c=2f
xwl1 p1_load 0 cparasitic c=2f
xwl0 p0_load 0 cparasitic c=2f

.control
set num_threads=1
tran 5p 410n

* Decode the word on the buffered bits
linearize vdd p3 p2 p1 p0
let half = 0.5 * vdd
let word = 8 * (p3 gt half) + 4 * (p2 gt half) + 2 * (p1 gt half) + (p0 gt half)
let step = time[1] - time[0]
.include $ROOT/build/mash/mash_cosim_expected.inc

* Sample each cycle at the falling clk_div edge, well after the word has settled
let cycles = length(mash_expected)
let matches = 0
let total = 0
let k = 0
while k < cycles
  let index = floor((tstart + (k + 1) * tper) / step + 0.5)
  let sample = word[index]
  let total = total + sample
  if sample eq mash_expected[k]
    let matches = matches + 1
  end
  let k = k + 1
end
let mismatches = cycles - matches
let mean = total / cycles

echo mash_cycles = $&cycles
echo mash_mismatches = $&mismatches
echo mash_p_mean = $&mean
.endc

.end
