* a model header whose temperature is not a number
.temp 125C
