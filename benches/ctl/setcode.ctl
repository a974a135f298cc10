* apply the trim code held in const.trial
setplot const
let b3v = floor(trial / 8)
let b2v = floor(trial / 4) - 2 * floor(trial / 8)
let b1v = floor(trial / 2) - 2 * floor(trial / 4)
let b0v = trial - 2 * floor(trial / 2)
alterparam b0 = $&b0v
alterparam b1 = $&b1v
alterparam b2 = $&b2v
alterparam b3 = $&b3v
