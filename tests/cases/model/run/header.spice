* typical
.temp 27
