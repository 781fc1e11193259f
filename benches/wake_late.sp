ovastep wake_late: gain 250 ns after EN, EN 1 ns before clock edge 4
.param en_at=134n
.include benches/wake_body.inc
