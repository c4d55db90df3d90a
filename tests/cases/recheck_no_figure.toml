[[spec]]
name = "broken"
max = 5.3
