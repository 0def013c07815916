ota1 dc gain over the output swing at three output common modes
.include $ROOT/bench/ota_servo.spice

.control
* The clocked benches hold the output common mode within 30 mV of vcm (ota1_cm), so the gain is
* taken at vcm - 30 mV, vcm and vcm + 30 mV, with ctl servoed to each.
* A failed operating point falls back to a transient one and can land off the servo target,
* so any point that misses its swing by more than 1 mv, or its common mode by more than 1 mv,
* withholds the figures.
alter vcmgain dc = 1000
set lowgain = 1000
set missed = 0
foreach offset -0.03 0 0.03
  alter vcmoffset dc = $offset
  set cmlow = 1000
  foreach target -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3
    alter vtgt dc = $target
    op
    let swing = v(outp) - v(outn)
    let cm = 0.5*(v(outp) + v(outn)) - v(vcm)
    if abs(swing - $target) > 1e-3
      set missed = 1
    end
    if abs(cm - $offset) > 1e-3
      set missed = 1
    end
    ac lin 1 10 10
    let gain = db(abs((v(outp) - v(outn))/v(acin)))
    echo "offset $offset swing $&op.swing cm $&op.cm gain $&gain"
    if gain < $cmlow
      set cmlow = "$&gain"
    end
    if gain < $lowgain
      set lowgain = "$&gain"
    end
    if ($target = 0) & ($offset = 0)
      set zerogain = "$&gain"
    end
  end
  if $offset < 0
    set belowgain = $cmlow
  end
  if $offset = 0
    set atvcm = $cmlow
  end
  if $offset > 0
    set abovegain = $cmlow
  end
end
if $missed = 0
  echo "gain_min_db = $lowgain"
  echo "gain_min_below_db = $belowgain"
  echo "gain_min_vcm_db = $atvcm"
  echo "gain_min_above_db = $abovegain"
  echo "gain0_db = $zerogain"
else
  echo "servo missed its target, no gain figures"
end
.endc
.end
