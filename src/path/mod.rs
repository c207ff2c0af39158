// ============================================================================
// mod.rs    the path calculator: stage and path delay from the fit files
// ============================================================================

pub mod delay;
pub mod size;
