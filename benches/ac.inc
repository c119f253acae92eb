* Frequency response in both frozen phases: clk high, then clk low
.include dut.inc
.include frozen.inc
Vsig sigp cm dc 0 ac 1

.control
* released.inc picks the operating point of this run's temperature as well as its corner and supply
alterparam temp_now = $temp
foreach level 1 0
  alterparam clock_high = $level
  reset
  op
  * The transient fallback of the first .op can end in the false state of the common-mode
  * loops; a second .op started from it converges directly to the real one.
  op
  echo frozen phase with clk = $level
  .include gates.inc

  ac dec 20 5m 10k
  let gain = db(v(outp) - v(outn))
  meas ac gain_db find gain at = 10
  let threshold = gain_db - 3
  meas ac hp_hz when gain = $&threshold rise = 1
  meas ac lp_hz when gain = $&threshold fall = last

  * the response for the datasheet's plots
  if $level = 1
    wrdata response_ph1.txt gain
  else
    wrdata response_ph2.txt gain
  end
end
.endc
