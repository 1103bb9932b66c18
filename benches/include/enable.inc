* enable through 1 kohm with 100 ps edges, high from the start unless a bench sets its edges
.param en_fall=1 en_rise=2
ven en_source 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall+100p} 0 {en_rise} 0 {en_rise+100p} {vdd})
ren en_source en 1k
