* logic_io: kit buffers standing for the routed logic's output drivers

.subckt logic_io cmi0 cmi1 cmi2 cmi3 cmi4 cmi5 bmi0 bmi1
+ di0 di1 di2 di3 di4 di5 di6 di7 di8 di9 di10 di11 di12 di13 di14 di15 di16 di17 di18 di19 di20 di21 di22 di23 di24 di25 di26 di27 di28 di29 di30 di31 di32 di33 di34 di35 di36 di37 di38 di39 di40 di41 di42 di43 di44 di45 di46 di47
+ bdi0 bdi1 bdi2 bdi3 bdi4 bdi5 bdi6 bdi7 bdi8 bdi9 bdi10 bdi11 bdi12 bdi13 bdi14 bdi15 updi rstni
+ cm0 cm1 cm2 cm3 cm4 cm5 bm0 bm1
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ bd0 bd1 bd2 bd3 bd4 bd5 bd6 bd7 bd8 bd9 bd10 bd11 bd12 bd13 bd14 bd15 upd rst_n vdd vss

* master code, each bit fans out to the same switch in all eight elements
xcm0 cm0 cmi0 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xcm1 cm1 cmi1 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xcm2 cm2 cmi2 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xcm3 cm3 cmi3 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xcm4 cm4 cmi4 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xcm5 cm5 cmi5 vdd vss sg13g2_buf_4 $ eight switch gates and the wire along the master
xbm0 bm0 bmi0 vdd vss sg13g2_buf_4 $ eight band switch gates and the wire along the master
xbm1 bm1 bmi1 vdd vss sg13g2_buf_4 $ eight band switch gates and the wire along the master

* replica code
xd0 d0 di0 vdd vss sg13g2_buf_1 $ one latch input
xd1 d1 di1 vdd vss sg13g2_buf_1 $ one latch input
xd2 d2 di2 vdd vss sg13g2_buf_1 $ one latch input
xd3 d3 di3 vdd vss sg13g2_buf_1 $ one latch input
xd4 d4 di4 vdd vss sg13g2_buf_1 $ one latch input
xd5 d5 di5 vdd vss sg13g2_buf_1 $ one latch input
xd6 d6 di6 vdd vss sg13g2_buf_1 $ one latch input
xd7 d7 di7 vdd vss sg13g2_buf_1 $ one latch input
xd8 d8 di8 vdd vss sg13g2_buf_1 $ one latch input
xd9 d9 di9 vdd vss sg13g2_buf_1 $ one latch input
xd10 d10 di10 vdd vss sg13g2_buf_1 $ one latch input
xd11 d11 di11 vdd vss sg13g2_buf_1 $ one latch input
xd12 d12 di12 vdd vss sg13g2_buf_1 $ one latch input
xd13 d13 di13 vdd vss sg13g2_buf_1 $ one latch input
xd14 d14 di14 vdd vss sg13g2_buf_1 $ one latch input
xd15 d15 di15 vdd vss sg13g2_buf_1 $ one latch input
xd16 d16 di16 vdd vss sg13g2_buf_1 $ one latch input
xd17 d17 di17 vdd vss sg13g2_buf_1 $ one latch input
xd18 d18 di18 vdd vss sg13g2_buf_1 $ one latch input
xd19 d19 di19 vdd vss sg13g2_buf_1 $ one latch input
xd20 d20 di20 vdd vss sg13g2_buf_1 $ one latch input
xd21 d21 di21 vdd vss sg13g2_buf_1 $ one latch input
xd22 d22 di22 vdd vss sg13g2_buf_1 $ one latch input
xd23 d23 di23 vdd vss sg13g2_buf_1 $ one latch input
xd24 d24 di24 vdd vss sg13g2_buf_1 $ one latch input
xd25 d25 di25 vdd vss sg13g2_buf_1 $ one latch input
xd26 d26 di26 vdd vss sg13g2_buf_1 $ one latch input
xd27 d27 di27 vdd vss sg13g2_buf_1 $ one latch input
xd28 d28 di28 vdd vss sg13g2_buf_1 $ one latch input
xd29 d29 di29 vdd vss sg13g2_buf_1 $ one latch input
xd30 d30 di30 vdd vss sg13g2_buf_1 $ one latch input
xd31 d31 di31 vdd vss sg13g2_buf_1 $ one latch input
xd32 d32 di32 vdd vss sg13g2_buf_1 $ one latch input
xd33 d33 di33 vdd vss sg13g2_buf_1 $ one latch input
xd34 d34 di34 vdd vss sg13g2_buf_1 $ one latch input
xd35 d35 di35 vdd vss sg13g2_buf_1 $ one latch input
xd36 d36 di36 vdd vss sg13g2_buf_1 $ one latch input
xd37 d37 di37 vdd vss sg13g2_buf_1 $ one latch input
xd38 d38 di38 vdd vss sg13g2_buf_1 $ one latch input
xd39 d39 di39 vdd vss sg13g2_buf_1 $ one latch input
xd40 d40 di40 vdd vss sg13g2_buf_1 $ one latch input
xd41 d41 di41 vdd vss sg13g2_buf_1 $ one latch input
xd42 d42 di42 vdd vss sg13g2_buf_1 $ one latch input
xd43 d43 di43 vdd vss sg13g2_buf_1 $ one latch input
xd44 d44 di44 vdd vss sg13g2_buf_1 $ one latch input
xd45 d45 di45 vdd vss sg13g2_buf_1 $ one latch input
xd46 d46 di46 vdd vss sg13g2_buf_1 $ one latch input
xd47 d47 di47 vdd vss sg13g2_buf_1 $ one latch input
xbd0 bd0 bdi0 vdd vss sg13g2_buf_1 $ one latch input
xbd1 bd1 bdi1 vdd vss sg13g2_buf_1 $ one latch input
xbd2 bd2 bdi2 vdd vss sg13g2_buf_1 $ one latch input
xbd3 bd3 bdi3 vdd vss sg13g2_buf_1 $ one latch input
xbd4 bd4 bdi4 vdd vss sg13g2_buf_1 $ one latch input
xbd5 bd5 bdi5 vdd vss sg13g2_buf_1 $ one latch input
xbd6 bd6 bdi6 vdd vss sg13g2_buf_1 $ one latch input
xbd7 bd7 bdi7 vdd vss sg13g2_buf_1 $ one latch input
xbd8 bd8 bdi8 vdd vss sg13g2_buf_1 $ one latch input
xbd9 bd9 bdi9 vdd vss sg13g2_buf_1 $ one latch input
xbd10 bd10 bdi10 vdd vss sg13g2_buf_1 $ one latch input
xbd11 bd11 bdi11 vdd vss sg13g2_buf_1 $ one latch input
xbd12 bd12 bdi12 vdd vss sg13g2_buf_1 $ one latch input
xbd13 bd13 bdi13 vdd vss sg13g2_buf_1 $ one latch input
xbd14 bd14 bdi14 vdd vss sg13g2_buf_1 $ one latch input
xbd15 bd15 bdi15 vdd vss sg13g2_buf_1 $ one latch input

* update and reset run across all eight retiming elements
xupd upd updi vdd vss sg13g2_buf_2 $ eight pass gates and the wire along the replica
xrst rst_n rstni vdd vss sg13g2_buf_2 $ nine gate inputs and the wire along the replica
.ends logic_io
