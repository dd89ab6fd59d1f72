* tt
.temp 125
