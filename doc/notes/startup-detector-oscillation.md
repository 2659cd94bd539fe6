# Start-up detectors in a limit cycle

Both current detectors of the start-up cell first switched at a single threshold.

- The OTA rail detector compares a copy of the VBPO rail current with a reference from VBN. With the threshold near the rail's working current (sense device L = 16), the detector released, the rail relaxed a few percent below the threshold, and the 10 uA pull-down fired again. At the fast corner the first cut (sense L = 12) did the same. VBPO, the OTA and the branch current then cycled for the whole run, and the start-up bench read 59.3 us at fast and 59.8 us at slow.
- The core detector with a strong OTA boost (8 extra units on VBPO) released on the rising edge of the branch current. The boosted OTA overshot, the current dipped under the threshold, and the injection and boost came back. The bench read no settling inside 60 us at slow, and 3 extra units did the same.

We gave each detector hysteresis: a second reference device, switched by the detector's own output, raises the threshold while the path is active. The rail detector fires below about 30% of its sensed current and holds on until about 110%. The core detector held on until about 70% of its copy and fired again only below about 45%, and the OTA boost on VBPO came down to one unit.

With the one-unit boost and the PX boost of the OTA in place, the core detector no longer needs its hysteresis, and without it the injection stops near 75% of the working current instead of near 100%. It was removed again (attempt 22 in the note on start-up settling). No limit cycle is left at tt, slow, fast, the ss, 1.98 V, 100 C crossing or over the 40 seeds at slow.
