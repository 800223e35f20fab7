# review case, limits cut off inside a table
kind = "analog"

[[spec]
name = "peaking"
