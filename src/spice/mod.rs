// ============================================================================
// mod.rs    ngspice in process (FFI, engine, workers, waveforms) and ngspice -b runs
// ============================================================================

pub mod batch;
pub mod driver;
pub mod engine;
pub mod ffi;
pub mod pool;
pub mod wave;
