# Two rows of one array holding both mirror legs, slots as (symbol, x, y) in um
slots = [
    ["D", 0.0, 2.0], ["P", 1.0, 2.0], ["B", 2.0, 2.0], ["4", 3.0, 2.0], ["B", 4.0, 2.0],
    ["P", 5.0, 2.0], ["D", 6.0, 2.0],
    ["D", 0.0, 0.0], ["P", 1.0, 0.0], ["B", 2.0, 0.0], ["0", 3.0, 0.0], ["B", 4.0, 0.0],
    ["P", 5.0, 0.0], ["D", 6.0, 0.0],
]
