* tiskew ${cell} ${title}
.lib "${models}" ${section}
.include "${netlist}"
.option ${options}
.temp ${temperature}

.param vdd=${voltage}
${parameters}
.param width_whole=${width_whole} width_part=${width_part}
.param width={(width_whole+width_part)*1e-12}
.param level_old=0 level_new=${voltage}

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
