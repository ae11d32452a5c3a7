* spirec_por: quiescent current at a 1.8 V rail

* Rail ramped up, then held
Vrail rail 0 PWL(0 0 10u 1.8)
Rrail rail vdd 100
Xpor vdd 0 rail_ok spirec_por

* stand-in for the ctrl input and the pin
Cload rail_ok 0 100f

.control
tran 10n 40u
meas tran iq_a avg i(Vrail) from=30u to=40u
let iq_ua = -iq_a * 1e6
echo "iq_ua = $&iq_ua"
meas tran rail_ok_v find v(rail_ok) at=40u
.endc

.end
