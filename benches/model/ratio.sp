ratio: gain mismatch of the two sides' feedback networks
* ==============================================================================
* ratio.sp    Rf / (Rin + 1 kohm) of each side, one mismatch sample
* ==============================================================================
.include cells/feedback.spice

* resistors biased near their operating levels, 0.4 V across each
vinp  inp  0 1.6
vinn  inn  0 1.6
vsump sump 0 1.2
vsumn sumn 0 1.2
voutp outp 0 0.8
voutn outn 0 0.8
xfb   inp inn sump sumn outp outn 0 feedback

.control
op
* Rf = 0.4 / i(vout), Rin = 0.4 / -i(vin); gain = Rf / (Rin + 1 kohm)
let gainp = (0.4 / i(voutp)) / (1000 + 0.4 / -i(vinp))
let gainn = (0.4 / i(voutn)) / (1000 + 0.4 / -i(vinn))
let imbalance = 100 * (gainp / gainn - 1)
print gainp gainn
echo "imbalance_pct = $&imbalance"
.endc
.end
