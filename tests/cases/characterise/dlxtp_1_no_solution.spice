* A latch output with no solution once D passes half the swing, for the failed-run case
.SUBCKT ecrow__dlxtp_1 D GATE Q VGND VPWR
BQ Q VGND V=v(D, VGND) > 1.65 ? (v(Q, VGND) > 1 ? 0 : 2) : 0
.ENDS
