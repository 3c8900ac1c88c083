# follower_linearity, attempt 3: self-cascoded follower

Row follower_linearity, at least 75 dB, missed at ff_hot. Follower_dc bench, schematic follower pair with its bias cell.

A second lvt device under the follower with its gate on g and its body on its own source (a
self-cascode), so that the follower's source-drain voltage stays near Vsg_follower - Vsg_lower.
With L = 1.0 um over a 960 um, 0.35 um device: 76.8 dB at ff_hot, 78.2 dB at tt, 46.9 dB at
ss_cold, and 251 fF of input capacitance. The lower device's drain overlap loads g and its
threshold is too close to the follower's to leave it any margin at ss_cold.
