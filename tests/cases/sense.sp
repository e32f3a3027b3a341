a 1 kohm resistor read through a noiseless 1 ohm sense, with a noiseless 1 kohm beside it
vsense sense 0 0.5 ac 1
rsense node sense 1 noisy=0
rnoisy node 0 1k
rquiet node 0 1k noisy=0
.noise v(node,sense) vsense dec 10 1e3 1e9
.end
