* The core's own load resistors, 0.2 V across each, with every gate of the core
* at VSS. Include it after the analog top, because an instance placed ahead of
* the top changes every sample's mismatch draw.
XLOADPROBE VDD VSS VSS VSS RT RT VSS VSS VSS addquen_core
VRT RT 0 {vdd-0.2}
