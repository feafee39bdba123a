# Layout: bank capacitors too close to unrelated metal 3

KLayout's deck passed the first bank, but Magic's full rules reported capm.11, which asks 1.34 um from a MIM's capm to any metal 3 that is not its own plate. Two things broke it. The tongue of metal 3 that takes each bank capacitor's bottom plate down to its switch reached to 0.6 um of the capacitor below it, and the n-side plates stood 1.3 um from the p-side ones. The bank capacitors are now 2.5 um apart vertically and the n-side column sits 0.1 um further right, so that every tongue and every plate keeps 1.34 um from other capacitors. The dummy loads and the bias block's decoupling capacitor were drawn with the same spacing from the start.
