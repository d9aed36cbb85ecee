# Timed register paths

Made by `tiskew paths --library build/lib/tt/tiskew__tt_025C_1v80.lib` at commit 28b2428a8a41.

OpenSTA times each design with an ideal clock of 1 ns and `set_clock_transition` at the clock slew. ngspice runs the same netlist at transistor level. Arrival is the clock 50 % point to the D 50 % point. The setup and hold skews come from the project's own search and 10 % pushout criterion, with the capture clock edge moved against the launch flop's own D waveform. Every figure must lie within 10 % of the ngspice path delay.

96 of 96 figures meet the bound. The worst is setup required at capture/D of loaded, D fall, clock slew 50 ps: 9.1 ps against a bound of 24.1 ps.

| design | endpoint | D | clock slew (ps) | figure | OpenSTA (ps) | ngspice (ps) | error (ps) | bound (ps) |
|---|---|---|---|---|---|---|---|---|
| one | capture/D | rise | 50 | arrival max | 187.7 | 185.5 | 2.2 | 18.6 |
| one | capture/D | rise | 50 | arrival min | 187.7 | 185.5 | 2.2 | 18.6 |
| one | capture/D | rise | 50 | setup required | 971.6 | 968.6 | 3.0 | 18.6 |
| one | capture/D | rise | 50 | hold required | -16.2 | -19.1 | 2.9 | 18.6 |
| one | capture/D | fall | 50 | arrival max | 168.4 | 167.1 | 1.3 | 16.7 |
| one | capture/D | fall | 50 | arrival min | 168.4 | 167.1 | 1.3 | 16.7 |
| one | capture/D | fall | 50 | setup required | 930.3 | 929.1 | 1.2 | 16.7 |
| one | capture/D | fall | 50 | hold required | -27.4 | -28.8 | 1.4 | 16.7 |
| one | capture/D | rise | 400 | arrival max | 247.9 | 248.8 | 0.9 | 24.9 |
| one | capture/D | rise | 400 | arrival min | 247.9 | 248.8 | 0.9 | 24.9 |
| one | capture/D | rise | 400 | setup required | 987.6 | 984.9 | 2.7 | 24.9 |
| one | capture/D | rise | 400 | hold required | -5.5 | -8.1 | 2.6 | 24.9 |
| one | capture/D | fall | 400 | arrival max | 224.8 | 226.5 | 1.7 | 22.6 |
| one | capture/D | fall | 400 | arrival min | 224.8 | 226.5 | 1.7 | 22.6 |
| one | capture/D | fall | 400 | setup required | 976.8 | 975.8 | 1.0 | 22.6 |
| one | capture/D | fall | 400 | hold required | 17.7 | 16.4 | 1.3 | 22.6 |
| four | capture0/D | rise | 50 | arrival max | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture0/D | rise | 50 | arrival min | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture0/D | rise | 50 | setup required | 960.9 | 956.3 | 4.6 | 20.9 |
| four | capture0/D | rise | 50 | hold required | -26.6 | -30.6 | 3.9 | 20.9 |
| four | capture0/D | fall | 50 | arrival max | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture0/D | fall | 50 | arrival min | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture0/D | fall | 50 | setup required | 924.7 | 922.5 | 2.2 | 18.1 |
| four | capture0/D | fall | 50 | hold required | -32.9 | -35.1 | 2.2 | 18.1 |
| four | capture1/D | rise | 50 | arrival max | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture1/D | rise | 50 | arrival min | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture1/D | rise | 50 | setup required | 960.9 | 956.3 | 4.6 | 20.9 |
| four | capture1/D | rise | 50 | hold required | -26.6 | -30.6 | 3.9 | 20.9 |
| four | capture1/D | fall | 50 | arrival max | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture1/D | fall | 50 | arrival min | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture1/D | fall | 50 | setup required | 924.7 | 922.5 | 2.2 | 18.1 |
| four | capture1/D | fall | 50 | hold required | -32.9 | -35.1 | 2.2 | 18.1 |
| four | capture2/D | rise | 50 | arrival max | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture2/D | rise | 50 | arrival min | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture2/D | rise | 50 | setup required | 960.9 | 956.3 | 4.6 | 20.9 |
| four | capture2/D | rise | 50 | hold required | -26.6 | -30.6 | 3.9 | 20.9 |
| four | capture2/D | fall | 50 | arrival max | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture2/D | fall | 50 | arrival min | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture2/D | fall | 50 | setup required | 924.7 | 922.5 | 2.2 | 18.1 |
| four | capture2/D | fall | 50 | hold required | -32.9 | -35.1 | 2.2 | 18.1 |
| four | capture3/D | rise | 50 | arrival max | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture3/D | rise | 50 | arrival min | 213.8 | 208.9 | 4.9 | 20.9 |
| four | capture3/D | rise | 50 | setup required | 960.9 | 956.3 | 4.6 | 20.9 |
| four | capture3/D | rise | 50 | hold required | -26.6 | -30.6 | 3.9 | 20.9 |
| four | capture3/D | fall | 50 | arrival max | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture3/D | fall | 50 | arrival min | 184.0 | 180.9 | 3.1 | 18.1 |
| four | capture3/D | fall | 50 | setup required | 924.7 | 922.5 | 2.2 | 18.1 |
| four | capture3/D | fall | 50 | hold required | -32.9 | -35.1 | 2.2 | 18.1 |
| four | capture0/D | rise | 400 | arrival max | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture0/D | rise | 400 | arrival min | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture0/D | rise | 400 | setup required | 977.6 | 973.3 | 4.3 | 27.2 |
| four | capture0/D | rise | 400 | hold required | -15.1 | -19.3 | 4.2 | 27.2 |
| four | capture0/D | fall | 400 | arrival max | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture0/D | fall | 400 | arrival min | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture0/D | fall | 400 | setup required | 971.1 | 969.2 | 1.9 | 24.0 |
| four | capture0/D | fall | 400 | hold required | 11.7 | 9.6 | 2.2 | 24.0 |
| four | capture1/D | rise | 400 | arrival max | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture1/D | rise | 400 | arrival min | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture1/D | rise | 400 | setup required | 977.6 | 973.3 | 4.3 | 27.2 |
| four | capture1/D | rise | 400 | hold required | -15.1 | -19.3 | 4.2 | 27.2 |
| four | capture1/D | fall | 400 | arrival max | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture1/D | fall | 400 | arrival min | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture1/D | fall | 400 | setup required | 971.1 | 969.2 | 1.9 | 24.0 |
| four | capture1/D | fall | 400 | hold required | 11.7 | 9.6 | 2.2 | 24.0 |
| four | capture2/D | rise | 400 | arrival max | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture2/D | rise | 400 | arrival min | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture2/D | rise | 400 | setup required | 977.6 | 973.3 | 4.3 | 27.2 |
| four | capture2/D | rise | 400 | hold required | -15.1 | -19.3 | 4.2 | 27.2 |
| four | capture2/D | fall | 400 | arrival max | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture2/D | fall | 400 | arrival min | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture2/D | fall | 400 | setup required | 971.1 | 969.2 | 1.9 | 24.0 |
| four | capture2/D | fall | 400 | hold required | 11.7 | 9.6 | 2.2 | 24.0 |
| four | capture3/D | rise | 400 | arrival max | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture3/D | rise | 400 | arrival min | 274.0 | 272.2 | 1.8 | 27.2 |
| four | capture3/D | rise | 400 | setup required | 977.6 | 973.3 | 4.3 | 27.2 |
| four | capture3/D | rise | 400 | hold required | -15.1 | -19.3 | 4.2 | 27.2 |
| four | capture3/D | fall | 400 | arrival max | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture3/D | fall | 400 | arrival min | 240.3 | 240.3 | 0.0 | 24.0 |
| four | capture3/D | fall | 400 | setup required | 971.1 | 969.2 | 1.9 | 24.0 |
| four | capture3/D | fall | 400 | hold required | 11.7 | 9.6 | 2.2 | 24.0 |
| loaded | capture/D | rise | 50 | arrival max | 338.9 | 338.6 | 0.3 | 33.9 |
| loaded | capture/D | rise | 50 | arrival min | 338.9 | 338.6 | 0.3 | 33.9 |
| loaded | capture/D | rise | 50 | setup required | 924.0 | 922.9 | 1.1 | 33.9 |
| loaded | capture/D | rise | 50 | hold required | -57.3 | -58.0 | 0.7 | 33.9 |
| loaded | capture/D | fall | 50 | arrival max | 241.4 | 240.9 | 0.5 | 24.1 |
| loaded | capture/D | fall | 50 | arrival min | 241.4 | 240.9 | 0.5 | 24.1 |
| loaded | capture/D | fall | 50 | setup required | 893.7 | 884.6 | 9.1 | 24.1 |
| loaded | capture/D | fall | 50 | hold required | -63.9 | -71.9 | 8.0 | 24.1 |
| loaded | capture/D | rise | 400 | arrival max | 399.1 | 401.8 | 2.7 | 40.2 |
| loaded | capture/D | rise | 400 | arrival min | 399.1 | 401.8 | 2.7 | 40.2 |
| loaded | capture/D | rise | 400 | setup required | 946.1 | 945.3 | 0.8 | 40.2 |
| loaded | capture/D | rise | 400 | hold required | -43.9 | -44.6 | 0.7 | 40.2 |
| loaded | capture/D | fall | 400 | arrival max | 297.8 | 300.3 | 2.5 | 30.0 |
| loaded | capture/D | fall | 400 | arrival min | 297.8 | 300.3 | 2.5 | 30.0 |
| loaded | capture/D | fall | 400 | setup required | 940.1 | 931.7 | 8.4 | 30.0 |
| loaded | capture/D | fall | 400 | hold required | -19.7 | -27.4 | 7.7 | 30.0 |
