* PA balun used as a hybrid transformer, tapped primary (r = 0.16), lumped bench model
* Primary sections L_A = 3.5n/(1+r)^2 and L_O = 3.5n r^2/(1+r)^2 at k = 0.99, rescaled to 3.5 nH;
* resistances split by turns for Q 9.3 (primary) and 10.2 (secondary) at 2.4 GHz.
.subckt hybrid xa xt xo sp sn
La xa na 2.6073n
Ra na xt 4.892
Lo xt no 0.066746n
Ro no xo 0.7828
Ls sp ns 2.9n
Rs ns sn 4.287
Kao La Lo 0.99
Kas La Ls 0.85
Kos Lo Ls 0.85
.ends

* PA: differential sine behind 2 x 30 ohm with the tuning capacitor across the secondary.
* The drive amplitude is a node (amp, in volts of differential source amplitude), so a bench
* can step the PA off for the zero capture.
.subckt pa sp sn amp
Bp ep 0 v = 0.5*v(amp)*sin(2*3.14159265358979*2.4e9*time)
Bn en 0 v = -0.5*v(amp)*sin(2*3.14159265358979*2.4e9*time)
Rp ep sp 30
Rn en sn 30
Ctune sp sn 2.5p
.ends
