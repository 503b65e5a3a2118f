* Bench bias currents
.param ipr=4n itau_h=50p iout=200p itau_c=380p isur=330p idiff=150p
.param irect_bias=2n itau_m=100p ithr=90p

