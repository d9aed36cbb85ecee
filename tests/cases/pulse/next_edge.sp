* tiskew stand-in output after a clock pulse
* string.Template fills in the points and the lines, and a doubled dollar sign stands for one
.option noinit
vout out 0 pwl(${points})
rout out 0 1k

.control
set num_threads=1
tran 1p 3n
${lines}
echo "tiskew next ok=$$next_ok"
echo "tiskew end"
quit
.endc
.end
