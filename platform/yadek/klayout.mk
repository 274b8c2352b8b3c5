# The kit's KLayout technology names its layer map by a relative path, which does not resolve once the flow
# copies the technology into its own folder, so a copy with the absolute path is written under build/.
KLAYOUT_RUN_DIR = $(YADEK_ROOT)/build/platform
export KLAYOUT_TECH_FILE = $(KLAYOUT_RUN_DIR)/sg13g2.lyt
export GDS_LAYER_MAP = $(KIT_KLAYOUT)/sg13g2.map
$(shell mkdir -p $(KLAYOUT_RUN_DIR) && sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(KIT_KLAYOUT)/sg13g2.map</map-file>|' \
    $(KIT_KLAYOUT)/sg13g2.lyt > $(KLAYOUT_TECH_FILE))
