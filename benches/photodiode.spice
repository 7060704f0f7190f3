* Bench photodiode: 2 pF, dark leakage through a real junction, series
* resistance. Cathode k (to vdd), anode a (to the receiver's in). The bench
* drives the photocurrent into the junction node j (from k to j: current
* leaves the anode into in). The junction forward-biases if the anode is
* pulled above the cathode, so a bench sees the real anode voltage.
.subckt photodiode k a j
Dpd j k dpd
Cpd j k 2p
Rsd j a 50
.model dpd d is=20p n=1.05 cjo=0 rs=0
.ends photodiode
