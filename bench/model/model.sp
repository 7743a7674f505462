* doorpulse model, spectra of the model's load waveforms
@sources@

.control
set num_threads=1
let failed = 0
tran 2p 5.5n 0 2p
@runs@
echo "model failed_runs $&failed"
.endc
.end
