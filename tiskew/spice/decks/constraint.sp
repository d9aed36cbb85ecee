* tiskew ${cell} ${title}
.lib "${models}" ${section}
.include "${netlist}"
.option ${options}
.temp ${temperature}

.param vdd=${voltage}
.param ramp_clock=${ramp_clock} ramp_data=${ramp_data}
.param t_store=${t_store} t_fall=${t_fall} t_clock=${t_clock}
.param setup_whole=${setup_whole} setup_part=${setup_part}
.param hold_whole=${hold_whole} hold_part=${hold_part}
.param setup={(setup_whole+setup_part)*1e-12} hold={(hold_whole+hold_part)*1e-12}
.param level_before=${level_before} level_pulse=${level_pulse}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
${sources}

xcell ${ports} ${cell}
cload ${output} 0 ${load}

.control
set num_threads=1
set tiskew_void = 0
set tiskew_runs = 0
${measurements}
echo "tiskew end"
quit
.endc
.end
