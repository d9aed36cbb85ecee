* tiskew ${cell} clock to output
.lib "${models}" ${section}
.include "${netlist}"
.option ${options}
.temp ${temperature}

.param vdd=${voltage}
.param ramp_clock=${ramp_clock} ramp_data=${ramp_data} load=${load}
.param t_first=${t_first} t_second=${t_second} t_third=${t_third} settle=${settle}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
${sources}

xcell ${ports} ${cell}
cload ${output} 0 {load}

.control
set num_threads=1
set tiskew_runs = 0
${measurements}
echo "tiskew end"
quit
.endc
.end
