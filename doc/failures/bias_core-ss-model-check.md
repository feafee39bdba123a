# Bias core start-up device rejected at ss

At the ss corner ngspice stopped every deck that held the bias core with "Fatal: Pclm = -0.00102 is not positive" from the BSIM4 parameter check. The cause was the start-up pull-up, a pfet of W = 0.42 um and L = 20 um, which sits on the edge of a model bin where the ss card gives a negative Pclm. The same device at W = 0.5 um passes the check at ss at -40, 27 and 105 C and at the tt and ff corners (a bias-core operating point run at each), and the bias point is unchanged because the pull-up is off once the core runs. The pull-up is now W = 0.5 um, L = 20 um.
