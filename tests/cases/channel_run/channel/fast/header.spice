* fast
.temp 85
