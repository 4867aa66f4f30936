oribrix_meas complex cases
* tests/conftest.py runs it in build/test_cases before the suite
* v(n) = 1 / (1 + j f / 159.155 Hz)
iac 0 n dc 0 ac 1m
r n 0 1k
c n 0 1u

.control
set num_threads=1
ac dec 5 10 10k
set filetype=ascii
write meas_ac_ascii.raw
set filetype=binary
write meas_ac_binary.raw
.endc
.end
