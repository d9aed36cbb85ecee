# The caller sets kit and written. The kit's library is read first and the written one after it,
# as when one cell's model is replaced.
read_liberty $kit
read_liberty $written
