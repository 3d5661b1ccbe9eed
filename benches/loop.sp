loop: loop gain from six tones injected between the output and the sense pin, from the regulated state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

ven en_source 0 {vio}
ren en_source en 1k
vload vout load 0
rload load 0 {1.8/iload}

* six tones of 16 mv, 2 to 12 mhz, from the time held by tstart, which the control block sets once the loops have settled
* At 8 mv a tone's response on the output was only 4 to 10 mv, against 0.5 to 1.7 mv that the ringing rails at slow
* leave at the same frequencies with no tones, and the margin read 57 degrees there against 72 at 16 mv.
* tstart starts a second out
vtstart tstart 0 1
.param wtone={6.2832*2e6}
binj sense vout v = (time > v(tstart)) * 16m * (sin({wtone} * (time - v(tstart))) + sin({2*wtone} * (time - v(tstart)))
+ + sin({3*wtone} * (time - v(tstart))) + sin({4*wtone} * (time - v(tstart))) + sin({5*wtone} * (time - v(tstart)))
+ + sin({6*wtone} * (time - v(tstart))))

.option reltol=3e-3 klu

.control
set num_threads=1

* the tones wait until the cycle averages of the output and the rails agree between the first and last five of
* the ten cycles before them, checked every 5 cycles from 0.251 us and at most until 1.501 us, as in load_step
let stop_at = 0.251u
stop when time > $&stop_at
tran 0.05n 3u 0 0.5n
while stop_at < 1.501u
  let e3 = stop_at
  let e2 = e3 - 50n
  let e1 = e2
  let e0 = e3 - 100n
  let i0 = mean(time lt e0) * length(time)
  let i1 = mean(time lt e1) * length(time)
  let i2 = mean(time lt e2) * length(time)
  let i3 = mean(time lt e3) * length(time)
  let area = integ(v(vout))
  let drift = (area[i3] - area[i2]) / (time[i3] - time[i2]) - (area[i1] - area[i0]) / (time[i1] - time[i0])
  let moved = abs(drift) gt 3.5m
  foreach node xdut.vm1 xdut.vm2
    let area = integ(v($node))
    let drift = (area[i3] - area[i2]) / (time[i3] - time[i2]) - (area[i1] - area[i0]) / (time[i1] - time[i0])
    let moved = moved + (abs(drift) gt 9m)
  end
  if moved eq 0
    break
  end
  delete all
  let stop_at = stop_at + 50n
  stop when time > $&stop_at
  resume
end

* the window opens 0.1 us after the tones start, once their own transient has died away, and holds 0.5 us,
* which is a whole number of periods of every tone and of the clock
let tone_at = stop_at + 4n
alter vtstart dc = $&tone_at
let window_at = tone_at + 0.1u
let end_at = window_at + 0.5u
delete all
stop when time > $&end_at
resume
write loop.raw
echo "loop_tone_start = $&tone_at" > markers.txt
echo "loop_window_start = $&window_at" >> markers.txt
echo "tone1 = 2e6" >> markers.txt
echo "tone2 = 4e6" >> markers.txt
echo "tone3 = 6e6" >> markers.txt
echo "tone4 = 8e6" >> markers.txt
echo "tone5 = 10e6" >> markers.txt
echo "tone6 = 12e6" >> markers.txt
unlet area drift moved e0 e1 e2 e3 i0 i1 i2 i3 stop_at tone_at window_at end_at
.endc
.end
