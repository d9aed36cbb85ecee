* tiskew ${design} register path
.lib "${models}" ${section}
.include "${netlist}"
.option ${options}
.temp ${temperature}

.param vdd=${voltage}
.param ramp_clock=${ramp_clock} ramp_data=${ramp_data} high=${high}
.param t_first=${t_first} t_capture_first=${t_capture_first} t_second=${t_second} t_launch=${t_launch}
.param sign=0 level_first=0 level_second=0 level_third=0
${captures}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
${sources}

${instances}
${loads}

.control
set num_threads=1
set tiskew_void = 0
set tiskew_runs = 0
${measurements}
echo "tiskew end"
quit
.endc
.end
