* start_stop: the waveform case for tests/test_edges.py, written with ngspice's wrdata
* Run from tests/cases: ngspice -b start_stop.sp   (writes start_stop.txt)
* start rises 100..130 ps and falls 600..630 ps; stop rises 160..190 ps and falls 500..530 ps.
* At 0.6 V: start rises at 115 ps, stop at 175 ps (T = +60 ps, code 5);
*           start falls at 615 ps, stop at 515 ps (T = -100 ps, code 0).
vstart start 0 pwl(0 0 100p 0 130p 1.2 600p 1.2 630p 0)
vstop stop 0 pwl(0 0 160p 0 190p 1.2 500p 1.2 530p 0)
.control
set numdgt=10
tran 10p 700p
wrdata start_stop.txt v(start) v(stop)
.endc
.end
