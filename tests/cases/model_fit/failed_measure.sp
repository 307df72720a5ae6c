model_fit case: a measure that fails (the level is never reached) in an ngspice control section
* tests/test_nutick_model.py reads failed_measure.log, which ngspice 45 wrote from this deck:
*   cd tests/cases/model_fit && ngspice -b failed_measure.sp > failed_measure.log 2>&1
* ngspice exits 0; the log carries the measure's error and a RESULT line with a value missing.
V1 a 0 PWL(0 0 1n 1)
R1 a 0 1k
.control
set num_threads=1
tran 10p 1n
meas tran t1 when v(a)=0.5 rise=1
meas tran t2 when v(a)=2 rise=1
echo RESULT code 0 t1 $&t1 t2 $&t2
.endc
.end
