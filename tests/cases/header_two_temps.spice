* a model header that sets the temperature twice
.temp 25
.temp 125
