passive: switches held off, empty unloaded 10 nF store, rail after one, two and three input cycles
Vsrc sp inn sin(0 {vdd} 20k)
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G
Cstore vout 0 10n
.ic v(vout)=0
Xnvc inp inn 0 spirec_nvc
Xada inp vout 0 0 0 vout 0 qa spirec_adiode
Xadb inn vout 0 0 0 vout 0 qb spirec_adiode
.tran 50n 150u
.control
run
meas tran v1 find v(vout) at=50u
meas tran v2 find v(vout) at=100u
meas tran v3 find v(vout) at=150u
.endc
.end
