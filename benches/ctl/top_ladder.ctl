* start the ladder at the levels held in const.ladder
setplot const
let level = ladder[0]
alterparam lad0 = $&level
let level = ladder[1]
alterparam lad1 = $&level
let level = ladder[2]
alterparam lad2 = $&level
let level = ladder[3]
alterparam lad3 = $&level
let level = ladder[4]
alterparam lad4 = $&level
let level = ladder[5]
alterparam lad5 = $&level
let level = ladder[6]
alterparam lad6 = $&level
let level = ladder[7]
alterparam lad7 = $&level
let level = ladder[8]
alterparam lad8 = $&level
