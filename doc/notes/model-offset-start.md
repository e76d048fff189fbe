# Model started away from rest

The real-number model first started with U1, U2, V1 and V2 at zero. With a hold-buffer offset the states then rang towards their rest point (U1 at -offset1/gain1, and U2 where V1 balances the leak of U2) for some 20 periods, which is inside the 8 samples before the trim step and the 64 after it. The step fit took that ringing as part of the response.

It showed twice. At ss_cold, where each hold buffer has an offset of -1.1 mV, the model read the centre gain 1.07 dB under the transistors. In the trim record, with mismatch draws of 1.8 mV rms offset, four draws in ten read the centre gain between -1.1 and -2.0 dB.

The model now works out the rest point with no input from the buffers' gain and offset and the integrators' leak at its first phase 1, and starts there. A silicon part has been running long before a trim step, so that is the case we want. The ss_cold centre gain now agrees within 0.01 dB, and fc moved from -1.33% to -1.01% against the transistors.
