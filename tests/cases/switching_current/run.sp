* Stand-in deck for the switched-charge tests
vsup  vdd  0  0.4
vin   in   0  pulse(0 0.4 1u 10n 10n 1u 2u)
xdut  in out vdd 0  buffer
.end
