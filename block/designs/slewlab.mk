export PLATFORM = slewlab
export PLATFORM_DIR = $(SLEWLAB_ROOT)/block/platform
include $(SLEWLAB_ROOT)/block/designs/common.mk
