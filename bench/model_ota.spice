runreso ota gain over the output swing and input noise, for the model
.include $ROOT/bench/ota_servo.spice

* one resistor of the bias block's size, fed by a current, whose noise is checked against 4kTR
irn 0 rn dc 0 ac 1
xrn rn 0 0 rppd w=0.5u l=0.5u

.control
* noise first, so its plots are noise1 to noise4
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(outp,outn) vac dec 20 1k 1meg
noise v(rn) irn dec 20 1k 1meg
setplot noise1
wrdata ota_noise.txt inoise_spectrum onoise_spectrum
setplot noise3
wrdata rppd_noise.txt inoise_spectrum onoise_spectrum

* gain from vcm outward on each side, until it has fallen 20 db or the servo misses its target.
* The loop's own vectors live in the constants plot, which every later plot can read.
setplot const
foreach side 1 -1
  let level = 0
  let peak = 0
  while abs(level) < 1.0001
    alter vtgt dc = $&level
    op
    let swing = v(outp) - v(outn)
    ac lin 1 10 10
    let gain = db(abs((v(outp) - v(outn))/v(acin)))
    echo "servo $&level $&op.swing $&gain"
    if abs(op.swing - level) > 1e-3
      break
    end
    if gain > peak
      let peak = gain
    end
    if gain < peak - 20
      break
    end
    let level = level + 0.025*$side
  end
end
.endc
.end
