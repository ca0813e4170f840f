tamcolumn black level, fourteen code-0 rows around codes 1 and 2, cut a microsecond after EM
.include spice/tamcolumn.spice
.include benches/parts/column_bench.spice
.include benches/parts/black_data.spice
.include benches/parts/oled.spice
.include benches/parts/column_dut.spice
* steps under 4 ns, as in the column frame
.tran 20n {em_rise + 1u} 0 4n

.control
set num_threads=1
save v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
run
set wr_singlescale
set wr_vecnames
wrdata anodes.txt v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode8) v(anode9) v(anode10) v(anode11) v(anode12) v(anode13) v(anode14) v(anode15)
.endc
.end
