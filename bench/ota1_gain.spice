ota1 dc gain over the output swing
.include $ROOT/bench/ota_servo.spice

.control
* a failed operating point falls back to a transient one and can land off the servo target,
* so any point that misses its swing by more than 1 mv withholds the figures
set lowgain = 1000
set missed = 0
foreach target -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3
  alter vtgt dc = $target
  op
  let swing = v(outp) - v(outn)
  if abs(swing - $target) > 1e-3
    set missed = 1
  end
  ac lin 1 10 10
  let gain = db(abs((v(outp) - v(outn))/v(acin)))
  echo "swing $&op.swing gain $&gain"
  if gain < $lowgain
    set lowgain = "$&gain"
  end
  if $target = 0
    set zerogain = "$&gain"
  end
end
if $missed = 0
  echo "gain_min_db = $lowgain"
  echo "gain0_db = $zerogain"
else
  echo "servo missed its target, no gain figures"
end
.endc
.end
