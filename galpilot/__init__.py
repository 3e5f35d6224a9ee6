"""galpilot product code"""

from galpilot.estimate import estimate
