.control
* the code comes from the deck's parameter, and no transient operating point
optran 1 1 1 0 0 0
.endc
