ovastep wake: gain 250 ns after EN, EN 1 ns after clock edge 3
.param en_at=104.75n
.include benches/wake_body.inc
