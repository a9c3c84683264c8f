* lulfilt whole circuit with its tuning loop, 20 kHz code

.include fixture_tuned.spice
.include codes.spice
.param code0=0 code1=0 code2=1

* Freeze the controller in a decision's reset period, with the integrator
* reset and held and the comparators auto-zeroing. Decisions start 0.5 ms
* after power-up and last 0.4 ms at this code, so 20.47 ms lies 70 us into the
* reset period of the 50th. The deck voids the run if the freeze misses it.
.param clk_stop=20.47m

* Input by windows: rest until lock, then with the loop running a DC step, a
* tone at f0/10 and two tones about f0, then with the loop frozen the same DC
* step and tone 6.5 ms after the running ones
.param dc_half=7.5m tone_half=15m pair_half=2.5m
bsigp sigp 0 v={vcm} + stimulus(time)
bsign sign 0 v={vcm} - stimulus(time)
.func stimulus(t) {dc_half*((t >= 14m)*(t < 16m) + (t >= 20.5m)*(t < 22.5m))
+ + tone_half*(sin(2*pi*2000*(t - 16m))*(t >= 16m)*(t < 18m) + sin(2*pi*2000*(t - 22.5m))*(t >= 22.5m)*(t < 24.5m))
+ + pair_half*(sin(2*pi*19000*t) + sin(2*pi*21000*t))*(t >= 18m)*(t < 20m)}

.control
set num_threads=1

* Keep the transient's own truncation tolerance, which ngspice otherwise cuts
* to 1 for the XSPICE devices of the controller, slowing the run threefold
set xtrtol=7
set numdgt=15

* Compile the controller into the run's folder
shell iverilog -g2012 -o lulfilt_tune_cosim $ROOT/rtl/lulfilt_tune.sv $ROOT/rtl/lulfilt_tune_cosim.sv

save lpp lpn sigp sign lock clk xdut.xfilter.bp_p xdut.xfilter.bp_n xdut.share xdut.rst_int xdut.hold xdut.vtune_int xdut.icm
tran 1u 24.5m 0 1u

* Lock before the windows, packets while running, and the frozen state
meas tran supply find v(clk) at=25u
let middle = supply/2
meas tran t_lock when v(lock)=$&middle rise=1
let lock_time_ms = t_lock/1m
meas tran lock_windows min v(lock) from=14m to=20m
let locked_in_windows = lock_windows gt middle
meas tran share_area integ v(xdut.share) from=14m to=20m
let packets_in_windows = share_area/(supply*50u)
meas tran frozen_reset find v(xdut.rst_int) at=21m
meas tran frozen_hold find v(xdut.hold) at=21m
let frozen_in_reset = (frozen_reset gt middle)*(frozen_hold gt middle)
meas tran vtune_running find v(xdut.vtune_int) at=19.9m
meas tran vtune_frozen find v(xdut.vtune_int) at=24m
meas tran icm_frozen find v(xdut.icm) at=24m
let vtune_int_mv = 1000*(vtune_frozen - icm_frozen)
let vtune_drift_uv = 1e6*(vtune_frozen - vtune_running)
print lock_time_ms locked_in_windows packets_in_windows frozen_in_reset vtune_int_mv vtune_drift_uv

* Void the comparison unless the loop froze in a reset period. A loop that
* sends packets in the running windows is judged as it is, by the shift rows.
if frozen_in_reset eq 0
  echo "tuned: the loop did not freeze in a reset period; run void"
  meas tran void find v(lpp) at=1
end

* Write the LP output and the BP node against the input
let lp = v(lpp) - v(lpn)
let bp = v(xdut.xfilter.bp_p) - v(xdut.xfilter.bp_n)
let in = v(sigp) - v(sign)
set wr_singlescale
set wr_vecnames
wrdata tuned_lp.txt lp in
wrdata tuned_bp.txt bp in
.endc

.end
