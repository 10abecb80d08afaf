* FAGLO model bench, AC and noise runs
.include header.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells.spice
.include analog_top.spice
.include fixture.spice
.include code32.spice

* Photocurrents, AC drive on the signal pixel
ISIG pd_sig 0 dc 100n ac 1n
IREF pd_ref 0 dc 100n

* Shot noise of each photocurrent at 100 nA, as in the noise bench
RSHOTS pd_sig 0 517.0k temp=27
RSHOTSN pd_sig 0 -517.0k temp=27 noisy=0
RSHOTR pd_ref 0 517.0k temp=27
RSHOTRN pd_ref 0 -517.0k temp=27 noisy=0

.control
set numdgt = 8

* Measure the noise at 100 nA
noise v(out) ISIG dec 20 100 10meg
setplot noise2
let noise_level = onoise_total
echo "noise_rms = $&noise_level"

* Measure the corner at 100 nA and at 5 nA, where the pixel pole leads
* The gain from the column is read at 100 nA. The shot-noise resistors carry no
* current, so they stay in.
op
let col_level = v(col_sig)
echo "col_100n = $&col_level"
foreach level 100n 5n
  alter isig dc = $level
  alter iref dc = $level
  ac dec 40 1k 100meg
  let response = vdb(out)
  meas ac gain_low find response at=1k
  let edge = gain_low - 3
  meas ac corner when response=edge fall=1
  echo "corner_$level = $&corner"
  let col_gain = mag(v(out)/v(col_sig))
  let col_gain_low = col_gain[0]
  echo "col_gain_$level = $&col_gain_low"
end
.endc
.end
