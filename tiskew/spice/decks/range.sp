* tiskew ${cell} model range
.lib "${models}" ${section}
.option ${options}
.temp ${temperature}

.param vdd=${voltage}
vsupply vsupply 0 {vdd}
${devices}

.control
set num_threads=1
${measurements}
echo "tiskew end"
quit
.endc
.end
