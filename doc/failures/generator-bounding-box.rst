Devices placed without a guard ring
===================================

``layout::device`` placed a kit device by the ``FIXED_BBOX`` property that
the generator leaves on its cell, which puts the device's centre at the
given point. The kit's MOS and rhigh generators set that property only
when they draw a guard ring, so every nMOS of the detector, the pMOS of
the feedback block drawn with ``guard 0`` and the compensation resistor of
the OTA failed with "can't use empty string as operand of +".

Such a device is centred on its own bounding box, so ``layout::device`` now
takes the middle of the selected cell's box when the property is missing.
