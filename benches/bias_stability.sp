* cascode_bias beta-helper loops: phase margin from the ringing of each bus after a small charge kick
VDD vdd 0 {vdd}
VHI vhigh 0 {vhigh}
VMI vmid 0 {vmid}

* KICKS
* 20 fC in 10 ns into each bus, a separate copy per bus so that the loops do not disturb each other. The bus moves a
* few mV, which keeps every device near its quiescent point.
.param iq=2u
xpbh ch1 gh1 cl1 gl1 cs1 gs1 co1 go1 vhigh vmid vdd 0 cascode_bias
xpbq ch2 gh2 cl2 gl2 cs2 gs2 co2 go2 vhigh vmid vdd 0 cascode_bias
xnbm ch3 gh3 cl3 gl3 cs3 gs3 co3 go3 vhigh vmid vdd 0 cascode_bias
IKH xpbh.pbh 0 PWL(0 0 2u 0 2.001u {iq} 2.01u {iq} 2.011u 0)
IKQ xpbq.pbq 0 PWL(0 0 2u 0 2.001u {iq} 2.01u {iq} 2.011u 0)
IKM 0 xnbm.nbm PWL(0 0 2u 0 2.001u {iq} 2.01u {iq} 2.011u 0)

.control
set num_threads=1
save xpbh.pbh xpbq.pbq xnbm.nbm
tran 5n 60u 0 20n
let worst = 90
foreach bus pbh pbq nbm
  * A failed meas keeps the value of the bus before, so each is reset to a value that fails below.
  let kick_base = 1e3
  let kick_high = -1e3
  let kick_low = 1e3
  meas tran kick_base AVG v(x{$bus}.{$bus}) from=1.5u to=2u
  let kick = v(x{$bus}.{$bus}) - kick_base
  meas tran kick_high MAX kick from=2u to=60u
  meas tran kick_low MIN kick from=2u to=60u
  * The first extremum is the larger, and the opposite one after it stands for the overshoot of a second-order step.
  if kick_base > 100 or kick_high < -100 or kick_low > 100
    echo "ERROR: a measure on $bus failed"
    quit 1
  end
  let first = max(abs(kick_high), abs(kick_low))
  * 20 fC moves every bus by 0.5 to 1.5 mV, so a bus that hardly moves was never kicked
  if first < 1e-4
    echo "ERROR: the $bus bus did not move with its kick"
    quit 1
  end
  let second = max(min(abs(kick_high), abs(kick_low)), 1e-4 * first)
  let decrement = ln(first / second)
  let zeta = decrement / sqrt(pi * pi + decrement * decrement)
  let margin = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))
  let overshoot = second / first
  let kick_mv = 1e3 * first
  echo "$bus kick $&kick_mv mV, overshoot $&overshoot"
  let worst = min(worst, margin)
  echo "{$bus}_phase_margin_deg = $&margin"
end
echo "phase_margin_deg = $&worst"
.endc
.end
