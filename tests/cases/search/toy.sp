* tiskew synthetic search bench
* the pushout is a formula of the skew, and the transient only stands for one; a gain of 3e10 aborts a
* transient at a 50 ps maximum step and runs at 12.5 ps, and a gain of 1e12 aborts at both
.option noinit
.param gain=1e8
ven en 0 pwl(0 0 1n 0 1.001n 1.8)
bx x 0 v = v(en) * 0.5 * (1 - tanh(gain * (v(b) - 0.9)))
r1 x b 1k
c1 b 0 1f

.control
set num_threads=1
set tiskew_void = 0
set tiskew_runs = 0
${measurements}
echo "tiskew end"
quit
.endc
.end
