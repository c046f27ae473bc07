# bounds with no [[pair]] entry
scale = 4.742
