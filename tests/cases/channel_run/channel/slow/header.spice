* slow
.temp -20
