# Changelog

## [Unreleased] - 2024-10-14

### Added
- Initial list of tool versions

## [0.1.0] - 2024-01-01
