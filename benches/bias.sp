* probe
.param x={vdd}
.control
set num_threads=1
echo "bias_current_ua = 1"
.endc
.end
