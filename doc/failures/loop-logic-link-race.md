# Loop runs side by side replaced the shared logic link

The second clean-clone CI run of 2026-12-21 (CI-0716) failed at tt with "File exists" on `loop_logic.so`, although CI-0620 on the same loop code had passed. The tt loop bench starts its lead, lag and settling runs side by side in one folder, and each run removed and remade the folder's link to the logic object, so two runs could meet between the removal and the link, and one could even load the object while another had just removed it. The link is now made once under a lock and left alone when it already names the object, with tests in `tests/test_loop_link.py`.
